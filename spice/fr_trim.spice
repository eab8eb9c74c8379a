* fr_trim: 7-bit current-steering trim of OTA1's folded-branch currents

.subckt fr_trim foldp foldn t6 t5 t4 t3 t2 t1 t0 ibias VDD VSS

* ---- reference diode: sets Iu only, sized for the sampled step at ss, 85 C ----
XR ibias ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13.2 l=20 nf=1 ad=3.828 as=3.828 pd=26.98 ps=26.98
Cw_ibias ibias VSS 20f $ estimated wire load: vg runs along the whole divider

* ---- unary MSB segments, 16 Iu each, on when code >= 16 k ----
XS1 sl1 sl1 sl1 sl1 sl1 ibias VDD fr_trim_seg
XW1 sl1 t6 t5 t4 t6b t5b t4b foldp foldn VDD VSS fr_trim_or3
XS2 sl2 sl2 sl2 sl2 sl2 ibias VDD fr_trim_seg
XW2 sl2 t6 t5 t6b t5b foldp foldn VDD VSS fr_trim_or2
XS3 sl3 sl3 sl3 sl3 sl3 ibias VDD fr_trim_seg
XW3 sl3 t5 t4 t6 t5b t4b t6b foldp foldn VDD VSS fr_trim_ao21
XS4 sl4 sl4 sl4 sl4 sl4 ibias VDD fr_trim_seg
XW4 sl4 t6 t6b foldp foldn VDD VSS fr_trim_sw
XS5 sl5 sl5 sl5 sl5 sl5 ibias VDD fr_trim_seg
XW5 sl5 t5 t4 t6 t5b t4b t6b foldp foldn VDD VSS fr_trim_oa21
XS6 sl6 sl6 sl6 sl6 sl6 ibias VDD fr_trim_seg
XW6 sl6 t6 t5 t6b t5b foldp foldn VDD VSS fr_trim_and2
XS7 sl7 sl7 sl7 sl7 sl7 ibias VDD fr_trim_seg
XW7 sl7 t6 t5 t4 t6b t5b t4b foldp foldn VDD VSS fr_trim_and3

* ---- 8th segment: binary legs 8, 4, 2, 1 Iu for t3..t0, termination 1 Iu ----
XS8 ll3 ll2 ll1 ll0 ltl ibias VDD fr_trim_seg
XW8 ll3 t3 t3b foldp foldn VDD VSS fr_trim_sw
XW9 ll2 t2 t2b foldp foldn VDD VSS fr_trim_sw
XW10 ll1 t1 t1b foldp foldn VDD VSS fr_trim_sw
XW11 ll0 t0 t0b foldp foldn VDD VSS fr_trim_sw
* termination: always to foldn through an on pfet, a cascode like the others
XWT foldn VSS ltl VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* complements of the pins, one inverter each
XIt6 t6 t6b VDD VSS fr_trim_inv
XIt5 t5 t5b VDD VSS fr_trim_inv
XIt4 t4 t4b VDD VSS fr_trim_inv
XIt3 t3 t3b VDD VSS fr_trim_inv
XIt2 t2 t2b VDD VSS fr_trim_inv
XIt1 t1 t1b VDD VSS fr_trim_inv
XIt0 t0 t0b VDD VSS fr_trim_inv
Cw_foldp foldp VSS 5f $ estimated wire load: switch drains to OTA1's fold node
Cw_foldn foldn VSS 5f $ estimated wire load
.ends fr_trim

* One segment of the divider: 10 devices, 16 Iu in all.
* Ladder input at n1 = R = 1 H; top = 2 U in series; legs and termination U.
*   o3 8 Iu, o2 4 Iu, o1 2 Iu, o0 1 Iu, ot 1 Iu (termination)
.subckt fr_trim_seg o3 o2 o1 o0 ot vg VDD
XT0 n0 vg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XT1 n1 vg n0 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
* n1: leg o3 (2R = U), R = H to n2
XL3 o3 vg n1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR12 n2 vg n1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=9.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
* n2: leg o2, R to n3
XL2 o2 vg n2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR23 n3 vg n2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=9.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
* n3: leg o1, R to n4
XL1 o1 vg n3 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR34 n4 vg n3 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=9.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
* n4: leg o0 and the 2R termination ot
XL0 o0 vg n4 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XLT ot vg n4 VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends fr_trim_seg

* Steering networks: the leg goes to foldp when the network's function of
* its pins is 1 (switches on the complements ab, bb, cb), to foldn when it is
* 0 (the dual network on the pins). Off switch: Vsg = Vleg - VDD < -0.8 V,
* leakage << 1 pA.

* f = a (segment 4 and the binary legs)
.subckt fr_trim_sw leg a ab foldp foldn VDD VSS
XF foldp ab leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP foldn a leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fr_trim_sw

* f = a | b | c (segment 1)
.subckt fr_trim_or3 leg a b c ab bb cb foldp foldn VDD VSS
XFA foldp ab leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFB foldp bb leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFC foldp cb leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA m1 a leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB m2 b m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC foldn c m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fr_trim_or3

* f = a | b (segment 2)
.subckt fr_trim_or2 leg a b ab bb foldp foldn VDD VSS
XFA foldp ab leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFB foldp bb leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA m1 a leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB foldn b m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fr_trim_or2

* f = (a & b) | c (segment 3)
.subckt fr_trim_ao21 leg a b c ab bb cb foldp foldn VDD VSS
XFA m1 ab leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFB foldp bb m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFC foldp cb leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA m2 a leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB m2 b leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC foldn c m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fr_trim_ao21

* f = (a | b) & c (segment 5)
.subckt fr_trim_oa21 leg a b c ab bb cb foldp foldn VDD VSS
XFA m1 ab leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFB m1 bb leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFC foldp cb m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA m2 a leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB foldn b m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC foldn c leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fr_trim_oa21

* f = a & b (segment 6)
.subckt fr_trim_and2 leg a b ab bb foldp foldn VDD VSS
XFA m1 ab leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFB foldp bb m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA foldn a leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB foldn b leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fr_trim_and2

* f = a & b & c (segment 7)
.subckt fr_trim_and3 leg a b c ab bb cb foldp foldn VDD VSS
XFA m1 ab leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFB m2 bb m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFC foldp cb m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA foldn a leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB foldn b leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC foldn c leg VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fr_trim_and3

* Inverter for a pin's complement, minimum length: it drives only switch gates
.subckt fr_trim_inv a y VDD VSS
XP y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fr_trim_inv
