int1 sampling at both full-scale ends (review case R2.1), fr_int1 with fr_ota1
* Three copies of fr_int1 around fr_ota1 (the drawn cells), each taking one sample of a DC
* input through 10 kohm a pin: x = +0.4 V (copy a), 0 (copy z) and -0.4 V (copy b).
* From the reset (rst high to 2 us), p1 samples x until 6 us; p2 follows with pdac2 at
* 300 ns (Cs's bottom plates shorted, the DAC at zero), so v1 = outp - outn moves by
* a1 x with a1 = Cs/Cint1 = 0.5.  The error of each end against the nominal step:
*   gain_pos = (v1a - v1z) / (0.5 x 0.4 V),  gain_neg = (v1z - v1b) / (0.5 x 0.4 V)
*   asym_ppm = (gain_pos - gain_neg) x 1e6, the level-dependent part that the T-gates
*   and the OTA's swing leave (the SNDR model takes it as a level-dependent term).
* Bench elements in place of the neighbours: IBIAS as a 1 uA sink (fr_bias's ib1), vcmi as
* a source at fr_bias's level, the trim's mid-code fold currents, the DAC's 2 pF a side
* from the top-plate nodes to vcm (no charge moves at y = 0) and int2's and the two
* summations' sampling load, 1 pF a side.  Phases are host-like sources with 2 ns edges:
* p1d and p1x fall 10 ns after p1, p2 rises 10 ns later, pdac2 300 ns after p2.
.param vcmi = 0.45
.param x = 0.4

VDD vdd 0 {vdd}
VCMS vcms 0 {vcm}
RVCM vcms vcm 100
VCMI vcmi 0 {vcmi}

* phases
VP1 p1 0 pwl(0 {vdd} 6u {vdd} 6.002u 0)
VP1B p1b 0 pwl(0 0 6u 0 6.002u {vdd})
VP1D p1d 0 pwl(0 {vdd} 6.01u {vdd} 6.012u 0)
VP1DB p1db 0 pwl(0 0 6.01u 0 6.012u {vdd})
VP2 p2 0 pwl(0 0 6.02u 0 6.022u {vdd})
VP2B p2b 0 pwl(0 {vdd} 6.02u {vdd} 6.022u 0)
VPD2 pdac2 0 pwl(0 0 6.32u 0 6.322u {vdd})
VPD2B pdac2b 0 pwl(0 {vdd} 6.32u {vdd} 6.322u 0)
VRST rst 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
VRSTB rstb 0 pwl(0 0 2u 0 2.002u {vdd})
VP1C p1c 0 0
VP1CB p1cb 0 {vdd}

* inputs through 10 kohm a pin
VIAP iap 0 {vcm + x/2}
VIAN ian 0 {vcm - x/2}
VIZ iz 0 {vcm}
VIBP ibp 0 {vcm - x/2}
VIBN ibn 0 {vcm + x/2}
RAP iap inap 10k
RAN ian inan 10k
RZP iz inzp 10k
RZN iz inzn 10k
RBP ibp inbp 10k
RBN ibn inbn 10k

.subckt int1_copy inp inn vcm vcmi p1 p1b p1d p1db p1c p1cb p2 p2b pdac2 pdac2b rst rstb
+ outp outn vdd
XINT inp inn vcm vcmi tpp tpn sump sumn outp outn cmfb vbcm p1 p1b p1d p1db p1d p1db
+ p1c p1cb p2 p2b pdac2 pdac2b rst rstb vdd 0 fr_int1
XOTA sumn sump outp outn cmfb foldp foldn vbcm ibias vdd 0 fr_ota1
IB ibias 0 1u
ITP vdd foldp 0.384u
ITN vdd foldn 0.378u
* the DAC's capacitors, 8 units a side, bottom plates at vcm
XCDP1 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP2 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP3 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP4 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP5 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP6 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP7 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP8 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN1 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN2 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN3 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN4 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN5 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN6 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN7 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN8 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* next stages' sampling load, 4 units a side
XCLP1 outp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLP2 outp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLP3 outp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLP4 outp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN1 outn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN2 outn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN3 outn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN4 outn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends int1_copy

XA inap inan vcm vcmi p1 p1b p1d p1db p1c p1cb p2 p2b pdac2 pdac2b rst rstb oap oan vdd int1_copy
XZ inzp inzn vcm vcmi p1 p1b p1d p1db p1c p1cb p2 p2b pdac2 pdac2b rst rstb ozp ozn vdd int1_copy
XB inbp inbn vcm vcmi p1 p1b p1d p1db p1c p1cb p2 p2b pdac2 pdac2b rst rstb obp obn vdd int1_copy

.save v(oap) v(oan) v(ozp) v(ozn) v(obp) v(obn)
.options method=gear reltol=1e-4
.tran 5n 9.8u 0 20n
.control
run
let va = v(oap)-v(oan)
let vz = v(ozp)-v(ozn)
let vb = v(obp)-v(obn)
meas tran v1a find va at=9.7u
meas tran v1z find vz at=9.7u
meas tran v1b find vb at=9.7u
meas tran v1a_mid find va at=8u
let gain_pos = (v1a - v1z) / 0.2
let gain_neg = (v1z - v1b) / 0.2
let asym_ppm = (gain_pos - gain_neg) * 1e6
let settle_ppm = (v1a - v1a_mid) / 0.2 * 1e6
let v1a_mv = v1a * 1e3
let v1z_mv = v1z * 1e3
let v1b_mv = v1b * 1e3
echo "v1a_mv = $&v1a_mv"
echo "v1z_mv = $&v1z_mv"
echo "v1b_mv = $&v1b_mv"
echo "gain_pos = $&gain_pos"
echo "gain_neg = $&gain_neg"
echo "asym_ppm = $&asym_ppm"
echo "settle_ppm = $&settle_ppm"
.endc
.end
