* fr_bias: bias lines of Fanrise from the host's IBIAS = 1 uA, and VCMI

.subckt fr_bias ibias vcmi ib1 ib2 ibt ibc VDD VSS

* --- reference: the host's 1 uA into 2 units (0.5 uA each), gate = drain = ibias ---
XMN0A ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0B ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- sinks: 2 units = 1 uA (ib1, ib2, ibt), 1 unit = 0.5 uA (ibc) ---
XMN1A ib1 ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1B ib1 ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2A ib2 ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2B ib2 ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3A ibt ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3B ibt ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 ibc ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- VCMI: one unit (0.5 uA) pulls a PMOS diode; its 2x mirror feeds 1 uA into an lvt
*     NMOS diode.  Hand calculation: nfet_01v8_lvt W/L = 8 at 1 uA is in weak inversion
*     (Vth 0.48 V tt), Vgs = 0.45 V tt; the kit gives 0.43 V (ss, 85 C), 0.50 V (ss, -20 C),
*     0.46 V (ff, -20 C).  Limits: OTA1's tail keeps VDD - vcmi - Vsg(pair) - Vdsat(tail)
*     = 1.62 - 0.50 - 0.61 - 0.11 = 0.40 V > 0.15 V at ss, -20 C; the pair's drain (fold
*     node, 0.25 to 0.40 V) stays below its gate + |Vth|, so the pair is saturated at every
*     corner (ff, -20 C: Vsd 0.72 V against Vdsat 0.05 V).  Output resistance 1/gm =
*     1/26 uS = 38 kohm. ---
XMN5 vpv ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5 vpv vpv VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6 vcmi vpv VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNV vcmi vcmi VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- VCMI decoupling: 4 x cap_mim_m3_1 w = l = 21.21 (2 fF/um2 x 21.36^2 = 0.91 pF each),
*     3.65 pF.  The top plates of int1 (Cs + Cdac, 8 pF both sides) and int2 come back at
*     the summing-node level, within millivolts of vcmi, so the net charge per cycle is
*     small; tau = 38 kohm x 3.65 pF = 0.14 us against a 3.9 us phase. ---
XCV1 vcmi VSS sky130_fd_pr__cap_mim_m3_1 w=21.21 l=21.21
XCV2 vcmi VSS sky130_fd_pr__cap_mim_m3_1 w=21.21 l=21.21
XCV3 vcmi VSS sky130_fd_pr__cap_mim_m3_1 w=21.21 l=21.21
XCV4 vcmi VSS sky130_fd_pr__cap_mim_m3_1 w=21.21 l=21.21

* --- estimated wire loads ---
Cw_ibias ibias VSS 5f
Cw_vpv vpv VSS 3f
Cw_vcmi vcmi VSS 10f
.ends fr_bias
