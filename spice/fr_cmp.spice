* fr_cmp: StrongARM latch comparator and NAND SR latch, one per quantizer level.
*
* Ports: inp inn  the summation's floating top plates (~1 pF a side, reset to
*                 vcm = 0.8 V; one DAC unit is 84 mV there, the threshold 42 mV)
*        pc       strobe: precharge while low, decide at the rise
*        rstb     low clears the latch (q = 0, qb = 1) while pc is low
*        q qb     q = 1 when inp > inn at pc's rise; held while pc is low;
*                 each drives the DAC decoder (~20 fF) and an output pin
*        VDD VSS
*
* Operation. pc low: the tail is off, XPCA..XPCD hold x1, x2, la, lb at VDD,
* the SR latch sees la = lb = 1 (through two inverters) and holds. pc rises:
* the pair discharges x1 / x2, the NMOS of the cross-coupled inverters turn on
* once x drops a threshold, la / lb follow, and the PMOS regenerate; the side
* of the larger input falls:
* inp > inn -> x1, then la, fall -> qi = 1, qbi = 0 -> q = 1, qb = 0.
* No static current: with pc low the tail is off; with pc high the latch is
* fully regenerated (one side at VSS, the other at VDD) and the path through
* the high side's NMOS is off. Energy only per strobe.
*
* Sizes (hand calc, ss_cold 1.62 V, -20 C):
*  pair XM1/XM2 nfet_01v8 w=4 (2 fingers) l=0.5: Avt = 3.36 mV um ->
*    sigma(dVt) = 3.36 x sqrt(2)/sqrt(2 um2) = 3.4 mV for the pair; with the
*    latch's share (below) the input offset sigma stays near 5 mV <= 10 mV.
*    Input CM 0.8 V against Vtn ~ 0.65 V at ss_cold: the pair starts in weak to
*    moderate inversion, ~20 uA at the strobe: 20 fF at x falls a threshold in
*    ~1 ns; regeneration tau = C/gm ~ 30 fF / 100 uS = 0.3 ns, so 1 mV decides
*    in a few ns, far inside the 20 ns budget (benches/cmp.sp: 2.5 ns at
*    ss_cold). Offset sigma measured 3.5 mV over 20 seeds (tt and ss_cold).
*    Kickback: the pair's channel forms when the tail falls (~5 fC a side) and
*    its Cgd (~1 fF) sees x swing 1.6 V: a few mV on 1 pF, common mode; the
*    gate charge returns when the nodes precharge (benches/cmp.sp: 2.5 to
*    7.2 mV common mode while pc is high, < 0.02 mV differential left after).
*  latch XM3/XM4 nfet_01v8 w=1 l=0.3, XM5/XM6 pfet_01v8 w=1 l=0.3: sigma(dVt)
*    of the pairs 3.36 x sqrt(2/0.3) = 8.7 mV and 5.86 x sqrt(2/0.3) = 15 mV,
*    divided by the pair's integration gain
*    (x must fall ~Vtn = 0.65 V while the pair sees Vov ~ 0.1 V: gain ~ 5 to
*    10) -> ~2 to 3 mV at the input.
*  tail XM0 nfet_01v8 w=2 l=0.15: a switch, far stronger than the pair.
*  precharge XPCA..XPCD pfet_01v8 w=0.5 l=0.15: 20 fF to VDD in < 1 ns, within
*    the ~7.7 us that pc is low (it falls as pdac1 rises, fr_clkgen).
*  la / lb drive one inverter each (fr_cmp_sinv, threshold skewed low so the
*    common-mode dip before regeneration trips it less), a second inverter
*    each, then the NAND SR latch: the StrongARM's load does not depend on
*    the state held, so the last decision gets no advantage (no hysteresis;
*    the NAND latch straight on la / lb put the threshold 5 mV toward the
*    decision held).
*    The qi gate's third input is tied to VDD so both sides load alike.
*  output inverters XOQ/XOQB nmos w=1, pmos w=2: ~10 kohm at ss_cold into
*    20 fF + 100 fF of pin: ~1.5 ns, and they keep that load off the latch.
*
.subckt fr_cmp inp inn pc rstb q qb VDD VSS
* --- StrongARM ---
XM0 tail pc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1 x1 inp tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM2 x2 inn tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM3 la lb x1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 lb la x2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 la lb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 lb la VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCA x1 pc VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPCB x2 pc VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPCC la pc VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPCD lb pc VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- isolation: la / lb each drive one identical inverter, whatever the latch
*     holds (the NAND latch straight on la / lb loaded them by its state and
*     gave the decision held a 5 mV advantage); a second inverter restores
*     the active-low sense for the NAND latch ---
XIA la sa VDD VSS fr_cmp_sinv
XIB lb sb VDD VSS fr_cmp_sinv
XJA sa lab VDD VSS fr_cmp_inv
XJB sb lbb VDD VSS fr_cmp_inv
* --- NAND SR latch: qi = !(lab & qbi), qbi = !(lbb & qi & rstb); the third
*     input of the qi gate is tied to VDD so that both sides load alike ---
XSQ lab qbi VDD qi VDD VSS fr_cmp_nand3
XSQB lbb qi rstb qbi VDD VSS fr_cmp_nand3
* --- output buffers: q = !qbi, qb = !qi ---
XOQ qbi q VDD VSS fr_cmp_inv
XOQB qi qb VDD VSS fr_cmp_inv
* estimated wire loads, equal on both sides
Cw_tail tail VSS 1f $ estimated wire load
Cw_x1 x1 VSS 1f $ estimated wire load
Cw_x2 x2 VSS 1f $ estimated wire load
Cw_la la VSS 2f $ estimated wire load
Cw_lb lb VSS 2f $ estimated wire load
Cw_sa sa VSS 1f $ estimated wire load
Cw_sb sb VSS 1f $ estimated wire load
Cw_lab lab VSS 1f $ estimated wire load
Cw_lbb lbb VSS 1f $ estimated wire load
Cw_qi qi VSS 2f $ estimated wire load
Cw_qbi qbi VSS 2f $ estimated wire load
Cw_pc pc VSS 3f $ estimated wire load
.ends fr_cmp

* y = !(a & b & c); a is the input nearest the output
.subckt fr_cmp_nand3 a b c y VDD VSS
XPA y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC y c VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA y a m1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB m1 b m2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC m2 c VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fr_cmp_nand3

* isolation inverter, threshold skewed low (strong PMOS, weak NMOS) so that the
* common-mode dip of la / lb before regeneration trips it less
.subckt fr_cmp_sinv a y VDD VSS
XP y a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fr_cmp_sinv

.subckt fr_cmp_inv a y VDD VSS
XP y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fr_cmp_inv
