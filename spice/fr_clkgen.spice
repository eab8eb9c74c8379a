* fr_clkgen: Fanrise two-phase non-overlapping clock generator with p2 delays

.subckt fr_clkgen_inv a y VDD VSS
* unit inverter: Wn 0.42, Wp 0.84, about 1.5 fF of gate load
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fr_clkgen_inv

* medium inverter: drives up to about 0.15 pF with < 2 ns edges at ss_cold
* (Wp 1.68 x 107 uA/um = 180 uA; 0.15 pF x 1.3 V / 180 uA = 1.1 ns)
.subckt fr_clkgen_invm a y VDD VSS
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends fr_clkgen_invm

* big inverter: 0.4 pF with a 10-90 % edge near 3 ns at ss_cold
* (Wp 3 x 107 uA/um = 320 uA, 0.7 of it on average: 0.4 pF x 1.3 V / 225 uA = 2.3 ns;
*  NMOS 1.5 x 343 uA/um = 515 uA, faster); input about 7 fF.
* NMOS in two 0.75 um fingers (drain shared): a single finger wider than about
* 0.9 um at L 0.15, on with its drain near 0 V, puts ngspice's Newton into a
* two-point cycle at ff, -20 C, 1.8 to 1.98 V
.subckt fr_clkgen_invb a y VDD VSS
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends fr_clkgen_invb

* long-L detector inverter for the slow (100 ns) ramps: L = 1 keeps the
* crossbar current below about 5 uA while the input crosses mid-rail
* (three crossings a cycle, about 80 ns each: under 0.1 uW)
.subckt fr_clkgen_invl a y VDD VSS
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fr_clkgen_invl

* low-threshold detector for the short ramps: strong NMOS, weak PMOS put the
* switching point near 0.6 V instead of mid-rail, which shortens the ramp for a
* given capacitor and keeps the mirror far from triode at 1.62 V; NMOS in two
* 0.63 um fingers (as in invb)
.subckt fr_clkgen_invt a y VDD VSS
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fr_clkgen_invt

* 2-input NAND: series NMOS doubled (0.84) to match the unit inverter
.subckt fr_clkgen_nand2 a b y VDD VSS
XMN1 y a n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 n1 b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fr_clkgen_nand2

* 3-input NAND: series NMOS 1.26 (three in series), two 0.63 um fingers each
.subckt fr_clkgen_nand3 a b c y VDD VSS
XMN1 y a n1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68
XMN2 n1 b n2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68
XMN3 n2 c VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68
XMP1 y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 y c VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fr_clkgen_nand3

* AOI21: y = not(a1 & a2 | b); series pull-ups doubled (1.68)
.subckt fr_clkgen_aoi21 a1 a2 b y VDD VSS
XMN1 y a1 n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 n1 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 p1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP2 p1 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP3 y b p1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends fr_clkgen_aoi21

* output driver for 0.3 to 0.4 pF: y = not ab (one big stage), yb = ab (medium + big);
* yb lags y by one medium-inverter delay (under 1 ns)
.subckt fr_clkgen_drvl ab y yb VDD VSS
XB1 ab y VDD VSS fr_clkgen_invb
XM1 ab a VDD VSS fr_clkgen_invm
XB2 a yb VDD VSS fr_clkgen_invb
.ends fr_clkgen_drvl

* 2-input NAND that drives up to 0.15 pF (pdac1b, pdac2b) as fast as invm:
* series NMOS 1.68 in two 0.84 um fingers; PMOS 2.1 for its own drain load
.subckt fr_clkgen_nand2m a b y VDD VSS
XMN1 y a n1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XMN2 n1 b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XMP1 y a VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMP2 y b VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
.ends fr_clkgen_nand2m

* output inverter after nand2m (pdac1, pdac2): invm with NMOS 1.26 in two 0.63 um
* fingers, since its input is the NAND's loaded, slower rise
.subckt fr_clkgen_invd a y VDD VSS
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends fr_clkgen_invd

* fast ramp stage (about 4 uA): XMM, a mirror of the ibias diode (W/L 8 / 0.5 = 16
* against the diode's 2 / 1 = 2, so x8 nominal; L 0.5 keeps its gate at 4 um2),
* charges x through the switch XMS while a is low; a high resets x to 0 through
* XMR (0.42 um: 70 fF in about 1 ns). The mirror's source stays on VDD, so the
* switch never kicks the shared bias line through the mirror's Cgs (a switch
* above the mirror did: 15 to 20 mV, which cut the current by a third for the
* whole 10 ns ramp). While the switch is off, m rests at VDD through the mirror
* in triode; at switch-on m shares its charge (about 8 fF) onto x and then sits
* about a PMOS threshold above x while XMS carries the current.
.subckt fr_clkgen_rampf a x vbp VDD VSS
XMM m vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS x a m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR x a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fr_clkgen_rampf

* slow ramp stage (0.5 uA): same, mirror W 2 / L 1 = the diode itself
.subckt fr_clkgen_rampl a x vbp VDD VSS
XMM m vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS x a m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR x a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fr_clkgen_rampl

*---------------------------------------------------------------------------
.subckt fr_clkgen clk en cal ibias p1 p1b p1d p1db p1x p1xb p1c p1cb p2 p2b
+ pc pdac1 pdac1b pdac2 pdac2b rst rstb VDD VSS

* bias: PMOS diode at ibias (fr_bias sinks 0.5 uA); gate line vbp = ibias.
* W 2 / L 1: Vsg 1.03 V at tt, 1.12 V at ss_cold, so a ramp reaches 0.9 V at
* 1.62 V with the mirror still saturated (Vsd 0.5 V > Vov near 0.15 V).
XMD ibias ibias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias line decoupled to VDD against the mirrors' Cgd kicks (8 um x 0.5 um
* mirrors: about 2 fF of Cgd each, 1 V drain swing, into 100 fF plus about 130 fF
* of mirror gates: under 10 mV, recovering in about 230 fF / gm (14 uS) = 16 ns);
* 100 fF: 2 x (w+0.15)^2 = 100, w = 6.92
XCB ibias VDD sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* input buffers (host levels through pins)
* CLK: the pin itself into XG1 (about 5 fF), one inverter for XG4
XICK1 clk clkb_i VDD VSS fr_clkgen_inv
* rst (not en) and rstb are the EN buffers themselves, medium for the pins'
* 0.1 pF; rst also gates the NMOS holds
XIEN1 en rst VDD VSS fr_clkgen_invm
XIEN2 rst rstb VDD VSS fr_clkgen_invm
* CAL is static: one inverter, the pin itself into XG3
XICA1 cal calb_i VDD VSS fr_clkgen_inv

* ---- p1: n1 = clk & yd | not en;  n1b = AOI21 -> p1 = not n1b
XG1 clk yd rst n1b VDD VSS fr_clkgen_aoi21
XD1 n1b p1 p1b VDD VSS fr_clkgen_drvl
* hold p1 high: 8 x 79 = 630 uA against the driver's NMOS 515 uA
XHp1 p1 en VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- p1d: ramp A runs while p1 is low; p1d = not(ya) falls d_lag after p1.
* d_lag: about 4 uA into Ca (56 fF MIM + about 12 fF of gates, junctions and
* wire) to the low detector threshold (about 0.6 V): 68 fF x 0.6 V / 4 uA = 10 ns,
* less the step when m (about 8 fF at VDD) shares onto x, plus detector and
* driver (1.5 ns ff_cold to 3 ns ss_cold): aim near 8 ns at the fast end and
* 14 ns at ss_cold, the middle of 5 to 20 ns on a log scale.
* 2 x (w+0.15)^2 = 56 fF: w = 5.15
XRA p1 xa ibias VDD VSS fr_clkgen_rampf
* hold xa low against the 4 uA ramp current
XHxa xa rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA xa VSS sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
XDA1 xa yab VDD VSS fr_clkgen_invt
XDA2 yab ya VDD VSS fr_clkgen_inv
XD2 ya p1d p1db VDD VSS fr_clkgen_drvl
* holds: yab high (7 x 79 = 550 uA against the detector's NMOS 432 uA),
* ya low (0.42 x 343 = 144 uA against 90 uA), p1d high as p1
XHyab yab en VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.18 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XHya ya rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHp1d p1d en VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* p1x = p1d & not cal, p1c = p1d & cal (complement from a NAND, one big stage)
XG2 yab calb_i p1xn VDD VSS fr_clkgen_nand2
XD3 p1xn p1x p1xb VDD VSS fr_clkgen_drvl
XG3 yab cal p1cn VDD VSS fr_clkgen_nand2
XD4 p1cn p1c p1cb VDD VSS fr_clkgen_drvl

* ---- p2: ramp B runs while p1d is low; n2 = clk low & yb & en
* d_gap as d_lag (same ramp and cap), plus NAND3 and driver
XRB p1d xb ibias VDD VSS fr_clkgen_rampf
* holds as for ramp A
XHxb xb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBB xb VSS sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
XDB1 xb ybb VDD VSS fr_clkgen_invt
XDB2 ybb yb VDD VSS fr_clkgen_inv
XHybb ybb en VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.18 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XHyb yb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enable from the en pin, exact from Newton's first iteration
XG4 clkb_i yb en n2b VDD VSS fr_clkgen_nand3
XD5 n2b p2 p2b VDD VSS fr_clkgen_drvl
* hold p2 low: 1.26 x 343 = 432 uA against the driver's PMOS 320 uA
XHp2 p2 rst VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68

* ---- p2d: ramp C runs while p2 is low; p2d, the detector's output, falls d_lag
* after p2. No other block reads p2d: no driver, p2db its inverter.
* its detector drives no NAND fan-out like yab, so it is quicker: Cc 70 fF
* (w = 5.78) in place of 56 fF keeps p2d's lag above 8 ns at the ff, 85 C, 1.62 V
* crossing (6.2 ns with 56 fF)
XRC p2 xc ibias VDD VSS fr_clkgen_rampf
* hold xc high: 2.3 x 79 = 180 uA against the reset NMOS 144 uA
XHxc xc en VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=0.18 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
XCC xc VSS sky130_fd_pr__cap_mim_m3_1 w=5.78 l=5.78
XDC1 xc p2d VDD VSS fr_clkgen_invt
XDC2 p2d p2db VDD VSS fr_clkgen_inv
* hold p2d low: 144 uA against the detector's PMOS 45 uA (p2db is off the loop)
XHp2d p2d rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- gap before p1: ramp D runs while p2d is low; yd enables n1
XRD p2d xd ibias VDD VSS fr_clkgen_rampf
* holds as for ramp C
XHxd xd en VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=0.18 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
XCD xd VSS sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
XDD1 xd ydb VDD VSS fr_clkgen_invt
XDD2 ydb yd VDD VSS fr_clkgen_inv
XHydb ydb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHyd yd en VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=0.18 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18

* ---- p2 delays: ramp 1 from p2d, 0.5 uA into C1
* pc delay >= 100 ns at ff_cold: aim near 200 ns at tt:
* C = 0.5 uA x 200 ns / 0.8 V = 125 fF less about 10 fF of gates and wire:
* 2 x (w+0.15)^2 = 115 fF: w = 7.43
XR1 p2db x1 ibias VDD VSS fr_clkgen_rampl
XC1 x1 VSS sky130_fd_pr__cap_mim_m3_1 w=7.43 l=7.43
XE1 x1 d1b VDD VSS fr_clkgen_invl
XE1B d1b d1 VDD VSS fr_clkgen_inv
* pc falls at d2, as pdac1 rises: the comparators precharge once their SR latches
* hold the decision, so no regenerated StrongARM is left across the CLK edges.
* Held there, a latch flipped in a 0.9 ns step at CLK rise with pc and p2 still
* high (Newton restarted from a rejected longer step's precharged state; Design
* failures, fr_clkgen 11). d1 nearest the output: the strobe edge is its rise.
XG5 d1 p2 d2b pcn VDD VSS fr_clkgen_nand3
* pc alone: no block reads a complement
XPC pcn pc VDD VSS fr_clkgen_invm
* pdac1 >= 40 ns after pc: aim near 90 ns at tt:
* 0.5 uA x 90 ns / 0.8 V = 56 fF less 10 fF: 46 fF: w = 4.65
XR2 d1b x2 ibias VDD VSS fr_clkgen_rampl
XC2 x2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XE2 x2 d2b VDD VSS fr_clkgen_invl
XE2B d2b d2 VDD VSS fr_clkgen_inv
* pdac1b from the NAND itself, pdac1 one medium inverter later
XG6 d2 p2d pdac1b VDD VSS fr_clkgen_nand2m
XPD1 pdac1b pdac1 VDD VSS fr_clkgen_invd
* pdac2 >= 20 ns after pdac1: aim near 50 ns at tt:
* 0.5 uA x 50 ns / 0.8 V = 31 fF less 10 fF: 21 fF: w = 3.09
XR3 d2b x3 ibias VDD VSS fr_clkgen_rampl
XC3 x3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
XE3 x3 d3b VDD VSS fr_clkgen_invl
XE3B d3b d3 VDD VSS fr_clkgen_inv
* pdac2b from the NAND itself, as pdac1b
XG7 d3 p2 pdac2b VDD VSS fr_clkgen_nand2m
XPD2 pdac2b pdac2 VDD VSS fr_clkgen_invd

* estimated wire loads (a few fF on the internal nets)
Cw_clkb_i clkb_i VSS 2f
Cw_rst rst VSS 2f
Cw_rstb rstb VSS 2f
Cw_p2d p2d VSS 2f
Cw_calb_i calb_i VSS 2f
Cw_n1b n1b VSS 2f
Cw_n2b n2b VSS 2f
Cw_xa xa VSS 2f
Cw_xb xb VSS 2f
Cw_xc xc VSS 2f
Cw_xd xd VSS 2f
Cw_yab yab VSS 2f
Cw_x1 x1 VSS 2f
Cw_x2 x2 VSS 2f
Cw_x3 x3 VSS 2f
Cw_ibias ibias VSS 5f
.ends fr_clkgen
