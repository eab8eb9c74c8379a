* fr_bias: bias lines of Fanrise from the host's IBIAS = 1 uA, and VCMI.
*
* Ports: ibias  the host sources 1 uA into it (an NMOS diode here; no start-up state)
*        vcmi   about 0.45 V (0.43 to 0.50 V over the four corners), input common mode of
*               both OTAs and the top-plate reset level; decoupled here
*        ib1 ib2 ibt  each sinks 1 uA (OTA1, OTA2, trim) from a client PMOS diode to VDD
*        ibc    sinks 0.5 uA (clkgen)
*        VDD VSS
* Own supply current: 1.7 uA (0.54 uA PMOS diode branch + 1.12 uA VCMI branch, tt).  The sunk
* currents come from the clients' supplies.
*
* Unit NMOS of every mirror: nfet_01v8 W = 2, L = 8, one finger, about 0.5 uA at the
* reference's Vgs.  Matched devices are repeated instances of that unit (no m=, no mixed
* nf: at one Vgs the kit's nfet_01v8 W = 2, L = 16 fingers carry 0.29 uA at nf = 1, 0.275 uA
* at nf = 2 and 0.33 uA at nf = 14).
* Hand calculation, tt: 0.5 uA in W/L = 1/4 is 2 uA a square, Vov ~ 0.13 V, Vgs ~ 0.67 V;
* Vdsat 0.11 to 0.13 V, so a sink stays saturated down to about 0.25 V at its port.
* Client compliance: the clients' diodes are pfet_01v8_lvt W = 10 L = 4 at 1 uA, Vsg 0.58 V
* (tt) to 0.74 V (ss, -20 C): the ports sit at 0.88 V or more, 0.6 V above the sinks' Vdsat.
* L = 8: ro ~ 60 Mohm a unit; the port-to-diode Vds difference (0.2 to 0.7 V) moves a
* sink by about 1 %.
* Junction areas: one finger, ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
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
