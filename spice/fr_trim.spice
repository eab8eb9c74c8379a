* fr_trim: 7-bit current-steering trim of OTA1's folded-branch currents.
*
* Ports: foldp foldn  OTA1's fold nodes (0.2 to 0.45 V); each unit current is
*                     sourced from VDD and steered into one of them, never off
*        t6..t0       trim code from host pins, 0 / VDD, t6 the MSB
*        ibias        fr_bias sinks 1 uA here (a PMOS diode to VDD holds the port)
*        VDD VSS
*
* Transfer: code c = 64 t6 + 32 t5 + ... + t0, offset binary, mid-code 64.
*   I(foldp) = c Iu,  I(foldn) = (128 - c) Iu   (one fixed unit always to foldn)
*   I(foldp) - I(foldn) = 2 (c - 64) Iu: code up -> more current into foldp,
*   2 Iu more difference per code; 0 at code 64, -128 Iu at 0, +126 Iu at 127.
*   The sum is 128 Iu (~0.72 uA) at every code, ~0.36 uA a side at mid-code:
*   OTA1's folding sinks carry it on top of the pair's current.
*
* Weights: one current divider, not mirrors. Every divider device is the same
* unit U (pfet_01v8_lvt, w = 2.6, l = 20), gate on vg (= ibias), bulk on VDD.
* With a common gate and bulk a MOS conducts I = g (F(Vs) - F(Vd)) in every
* region (EKV), so a network of units divides like resistors in the
* pseudo-voltage F: VDD is F0; the diode node and every saturated drain are F ~ 0.
* Each output ends in a saturated unit and then a steering pair that acts as a
* cascode, so the split does not depend on the fold voltages.
*   segment (fr_trim_seg): 1 unit from VDD into an R-2R ladder, R = 1 unit,
*     2R = 2 units in series: legs 8, 4, 2, 1 Iu and a 2R termination of 1 Iu;
*     the ladder's input looks like 1 unit, so a segment is 2 units, 16 Iu.
*   8 identical segments: in the 7 unary MSB segments all five outputs join one
*     steering pair (thermometer th1..th7 of t6..t4); in the 8th the legs go to
*     t3..t0 and the termination to foldn. BSIM's channel is not an exact
*     pseudo-resistor (a 1 unit + ladder path was measured 2.2 % weaker than 2
*     series units, a 0.33 LSB carry error): identical segments cancel that.
*   mirror: 8 segments = 8 x g/2 = 4 g; reference 5 units in parallel plus one
*     chain of 4 in series = 5.25 g; I_total = 4/5.25 x 1 uA = 762 nA = 128 Iu
*     -> Iu = 5.95 nA by hand (5.66 nA simulated at tt, 5.64 to 5.66 nA over
*     the corners), a fixed ratio of fr_bias's current, which tracks OTA1's bias.
*   In the ladder the first split (t3's leg against the rest) comes out 1.3 %
*   in favour of the leg, so the 7 -> 8 steps (7/8, 23/24, ...) are ~0.1 LSB
*   large; the MSB carries are ~0.01 LSB.
* Matching (DR3): pfet_01v8_lvt Avt = 10.9 mV um; lvt pairs measured here
*   (20 seeds, 1.5 uA per square) gave current sigma ~ 6 %um / sqrt(WL).
*   A segment's current is set mostly by its top unit and the ladder's input
*   (~2 x 52 um2 equivalent): sigma_seg ~ 6/sqrt(104) = 0.59 %; a carry step
*   errs by dI_seg(k) - dI_seg(8) + dI_term, so sigma_DNL ~ 16 x sqrt(2) x 0.59 %
*   = 0.13 LSB <= 0.15; the ladder's deeper units average it further
*   (benches/trim_dc.sp, 20 seeds at ss_hot: 0.066 to 0.082 LSB per carry).
* Current density 1.46 uA per square (128 Iu / (8 x 0.065)): Vov ~ 0.25 V, the
*   matching of near-strong inversion at headroom that 1.62 V allows.
* Headroom at ss_cold, 1.62 V: composite Vsg ~ 0.86 V -> vg = 0.76 V (fr_bias's
*   sink keeps > 0.3 V); an output node sits at the on switch's Vsg, 0.4 to
*   0.8 V, below vg + |Vtp|, so every output unit stays saturated: the span
*   moves 0.01 % between fold nodes at 0.2 V and at 0.45 V.
* Noise: vg's noise (reference diode and fr_bias) moves both fold currents alike
*   and cancels at mid-code, where 64 Iu go each way.
* Static current: 1 uA (reference) + 0.72 uA (divider); the logic draws none.
* Start-up: ~35 to 50 pF of gate on vg charged by 1 uA: the currents settle ~25 us
*   after fr_bias's current appears; a code change settles in < 0.1 us.
* Gate area: 121 units x 52 um2 = 6300 um2 (schematic block).

.subckt fr_trim foldp foldn t6 t5 t4 t3 t2 t1 t0 ibias VDD VSS

* ---- reference: composite diode at ibias, 5.25 g (hand calc above) ----
XR1 ibias ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR2 ibias ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR3 ibias ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR4 ibias ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR5 ibias ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
* chain of 4 in series: g/4
XR6 rc1 ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR7 rc2 ibias rc1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR8 rc3 ibias rc2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR9 ibias ibias rc3 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
Cw_ibias ibias VSS 20f $ estimated wire load: vg runs along the whole divider

* ---- unary MSB segments, 16 Iu each: all outputs joined, steered by thk ----
XS1 sl1 sl1 sl1 sl1 sl1 ibias VDD fr_trim_seg
XST1 sl1 th1b th1 foldp foldn VDD fr_trim_steer
XS2 sl2 sl2 sl2 sl2 sl2 ibias VDD fr_trim_seg
XST2 sl2 th2b th2 foldp foldn VDD fr_trim_steer
XS3 sl3 sl3 sl3 sl3 sl3 ibias VDD fr_trim_seg
XST3 sl3 th3b th3 foldp foldn VDD fr_trim_steer
XS4 sl4 sl4 sl4 sl4 sl4 ibias VDD fr_trim_seg
XST4 sl4 th4b th4 foldp foldn VDD fr_trim_steer
XS5 sl5 sl5 sl5 sl5 sl5 ibias VDD fr_trim_seg
XST5 sl5 th5b th5 foldp foldn VDD fr_trim_steer
XS6 sl6 sl6 sl6 sl6 sl6 ibias VDD fr_trim_seg
XST6 sl6 th6b th6 foldp foldn VDD fr_trim_steer
XS7 sl7 sl7 sl7 sl7 sl7 ibias VDD fr_trim_seg
XST7 sl7 th7b th7 foldp foldn VDD fr_trim_steer

* ---- 8th segment: binary legs 8, 4, 2, 1 Iu for t3..t0, termination 1 Iu ----
XS8 ll3 ll2 ll1 ll0 ltl ibias VDD fr_trim_seg
XST8 ll3 b3b b3 foldp foldn VDD fr_trim_steer
XST9 ll2 b2b b2 foldp foldn VDD fr_trim_steer
XST10 ll1 b1b b1 foldp foldn VDD fr_trim_steer
XST11 ll0 b0b b0 foldp foldn VDD fr_trim_steer
* termination: foldp switch held off (gate VDD), foldn switch held on (gate VSS)
XST12 ltl VDD VSS foldp foldn VDD fr_trim_steer

* ---- decode: thermometer of t6..t4, thk = (t6 t5 t4 >= k); complements ----
XD1 t6 t5 t4 th1b VDD VSS fr_trim_nor3
XD2 t6 t5 th2b VDD VSS fr_trim_nor2
XD3 t5 t4 t6 th3b VDD VSS fr_trim_aoi21
XD4 t6 th4b VDD VSS fr_trim_inv
XD5 t5 t4 t6 th5b VDD VSS fr_trim_oai21
XD6 t6 t5 th6b VDD VSS fr_trim_nand2
XD7 t6 t5 t4 th7b VDD VSS fr_trim_nand3
XI1 th1b th1 VDD VSS fr_trim_inv
XI2 th2b th2 VDD VSS fr_trim_inv
XI3 th3b th3 VDD VSS fr_trim_inv
XI4 th4b th4 VDD VSS fr_trim_inv
XI5 th5b th5 VDD VSS fr_trim_inv
XI6 th6b th6 VDD VSS fr_trim_inv
XI7 th7b th7 VDD VSS fr_trim_inv
* binary bits: the pin drives one inverter; b = buffered bit, bb its complement
XB3 t3 b3b VDD VSS fr_trim_inv
XB2 t2 b2b VDD VSS fr_trim_inv
XB1 t1 b1b VDD VSS fr_trim_inv
XB0 t0 b0b VDD VSS fr_trim_inv
XC3 b3b b3 VDD VSS fr_trim_inv
XC2 b2b b2 VDD VSS fr_trim_inv
XC1 b1b b1 VDD VSS fr_trim_inv
XC0 b0b b0 VDD VSS fr_trim_inv

Cw_foldp foldp VSS 5f $ estimated wire load: 12 switch drains to OTA1's fold node
Cw_foldn foldn VSS 5f $ estimated wire load
.ends fr_trim

* One segment of the divider: 14 units, 16 Iu in all (hand calc in the header).
* Input R-equivalent of the ladder at n1 = 1 unit, so top + ladder = 2 units.
*   o3 8 Iu, o2 4 Iu, o1 2 Iu, o0 1 Iu, ot 1 Iu (termination)
.subckt fr_trim_seg o3 o2 o1 o0 ot vg VDD
XT n1 vg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
* n1: leg o3 (2R), R to n2
XL3A m3 vg n1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XL3B o3 vg m3 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR12 n2 vg n1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
* n2: leg o2, R to n3
XL2A m2 vg n2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XL2B o2 vg m2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR23 n3 vg n2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
* n3: leg o1, R to n4
XL1A m1 vg n3 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XL1B o1 vg m1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR34 n4 vg n3 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
* n4: leg o0 and the 2R termination ot
XL0A m0 vg n4 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XL0B o0 vg m0 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XLTA mt vg n4 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XLTB ot vg mt VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends fr_trim_seg

* Steering pair: the leg's current goes to foldp when gp is low (gn high), to
* foldn when gn is low. pfet_01v8_lvt, l = 0.5: the on switch is a cascode with
* its gate at 0 V; its source (the leg node) rises to its Vsg, 0.4 to 0.8 V at
* 6 to 100 nA, and holds the leg's last unit in saturation whatever the fold
* voltage. Off switch: Vsg = Vleg - VDD < -0.8 V, leakage << 1 pA.
.subckt fr_trim_steer leg gp gn foldp foldn VDD
XP foldp gp leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN foldn gn leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fr_trim_steer

* Static logic, minimum length; speed is irrelevant (codes change once per
* calibration step), loads are one or two switch gates (~3 fF each).
.subckt fr_trim_inv a y VDD VSS
XP y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fr_trim_inv

* y = !(a & b)
.subckt fr_trim_nand2 a b y VDD VSS
XPA y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA y a m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB m b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fr_trim_nand2

* y = !(a & b & c)
.subckt fr_trim_nand3 a b c y VDD VSS
XPA y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC y c VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA y a m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB m1 b m2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC m2 c VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fr_trim_nand3

* y = !(a | b)
.subckt fr_trim_nor2 a b y VDD VSS
XPA m a VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPB y b m VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fr_trim_nor2

* y = !(a | b | c)
.subckt fr_trim_nor3 a b c y VDD VSS
XPA m1 a VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPB m2 b m1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPC y c m2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC y c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fr_trim_nor3

* y = !((a1 & a2) | b)
.subckt fr_trim_aoi21 a1 a2 b y VDD VSS
XPA1 m a1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPA2 m a2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPB y b m VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA1 y a1 n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA2 n a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fr_trim_aoi21

* y = !((a1 | a2) & b)
.subckt fr_trim_oai21 a1 a2 b y VDD VSS
XPA1 m a1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPA2 y a2 m VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPB y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA1 y a1 n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA2 y a2 n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB n b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fr_trim_oai21
