* fr_cmp: StrongARM latch comparator and NAND SR latch, one per quantizer level

.subckt fr_cmp inp inn pc rstb q qb VDD VSS
* --- StrongARM ---
* tail: a switch, far stronger than the pair
XM0 tail pc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair: 2 x 2 um2 for 3.4 mV sigma; ~1 ns to drop x a threshold at ss_cold
XM1 x1 inp tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM2 x2 inn tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* latch: its offset over the pair's gain of 5 to 10 adds 2 to 3 mV at the input
XM3 la lb x1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 lb la x2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 la lb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 lb la VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge: 20 fF to VDD in < 1 ns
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
* --- output buffers: q = !qbi, qb = !qi; ~1.5 ns into 120 fF at ss_cold ---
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
