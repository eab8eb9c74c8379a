OTA1 alone in int1's p1 configuration: loop gain, phase margin and DC gain
* The drawn fr_ota1 without fr_bias: its 1 uA reference sink and vcmi (0.45 V) are bench
* elements; otherwise copies 1 (p1) and 5 (p2 before pdac2, bottom plates of Cs and Cdac
* floating) of benches/ota1_ac.sp (loads, wiring, servos and loop break as described
* there).  dc_gain_db at 0.1 Hz (copy 1); pm_p1_deg, pm_p2float_deg and ugf_*_hz at
* unity loop gain; pm_deg the worse of the two, ugf_hz copy 1's.
VDD vdd 0 {vdd}
VCMB vcmb 0 {vcm}

VMA1 vdd vdda1 0
* fr_bias's part as bench elements: the 1 uA sink at ibias and vcmi
INB1 nb1_1 0 {ibias}
VCMI1 vcmi1 0 0.45
XO1 g1p g1n o1p o1n cm1 f1p f1n vb1 nb1_1 vdda1 0 fr_ota1
* trim at mid-code: common-mode current into the fold nodes
ITP1 vdd f1p 0.381u
ITN1 vdd f1n 0.381u
* DC servos (bench only)
BCM1 cmx1 0 v = v(vb1) + 30*((v(o1p)+v(o1n))/2 - v(vcmb))
LCM1 cmx1 cm1 1e15
BDN1 dcn1 0 v = v(vcmi1) + 0.5*(v(o1p)-v(o1n))
BDP1 dcp1 0 v = v(vcmi1) - 0.5*(v(o1p)-v(o1n))
LGN1 dcn1 g1n 1e15
LGP1 dcp1 g1p 1e15
LSN1 dcn1 s1p 1e15
LSP1 dcp1 s1n 1e15
* AC injection at the gates (inn +1/2, inp -1/2)
VIN1 injn1 0 dc 0 ac 0.5
VIP1 injp1 0 dc 0 ac -0.5
CIN1 injn1 g1n 1
CIP1 injp1 g1p 1
* common-mode probe on cmfb (off in the loop-gain run)
VCA1 cmac1 0 dc 0 ac 0
CCA1 cmac1 cm1 1
* summing-node parasitics (switch junctions), bench estimate
CPS1 s1p 0 10f
CNS1 s1n 0 10f
* wiring between the cells (spice/fanrise.spice)
CWS1P s1p 0 7f
CWS1N s1n 0 3f
CWF1P f1p 0 7f
CWF1N f1n 0 7f
CWC1 cm1 0 15f
CWV1 vb1 0 10f
* Cint1: 16 units a side, top plate on the summing node (s1p is the inn side, closed to outp)
XCIP1_1 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_2 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_3 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_4 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_5 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_6 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_7 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_8 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_9 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_10 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_11 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_12 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_13 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_14 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_15 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1_16 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_1 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_2 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_3 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_4 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_5 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_6 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_7 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_8 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_9 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_10 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_11 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_12 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_13 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_14 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_15 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1_16 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* CMFB Cc: 2 units a side, top plate on cmfb
XCCP1_1 cm1 o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCP1_2 cm1 o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN1_1 cm1 o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN1_2 cm1 o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* p1 sampling load: 4 units a side (int2 C2s 0.2 pF + two fr_sum C1 0.4 pF)
XCLP1_1 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLP1_2 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLP1_3 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLP1_4 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN1_1 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN1_2 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN1_3 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN1_4 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ================= copy 2: p2 before pdac2, bottom plates floating =================
VMA2 vdd vdda2 0
INB2 nb1_2 0 {ibias}
VCMI2 vcmi2 0 0.45
XO2 g2p g2n o2p o2n cm2 f2p f2n vb2 nb1_2 vdda2 0 fr_ota1
* trim at mid-code: common-mode current into the fold nodes
ITP2 vdd f2p 0.381u
ITN2 vdd f2n 0.381u
* DC servos (bench only)
BCM2 cmx2 0 v = v(vb2) + 30*((v(o2p)+v(o2n))/2 - v(vcmb))
LCM2 cmx2 cm2 1e15
BDN2 dcn2 0 v = v(vcmi2) + 0.5*(v(o2p)-v(o2n))
BDP2 dcp2 0 v = v(vcmi2) - 0.5*(v(o2p)-v(o2n))
LGN2 dcn2 g2n 1e15
LGP2 dcp2 g2p 1e15
LSN2 dcn2 s2p 1e15
LSP2 dcp2 s2n 1e15
* AC injection at the gates (inn +1/2, inp -1/2)
VIN2 injn2 0 dc 0 ac 0.5
VIP2 injp2 0 dc 0 ac -0.5
CIN2 injn2 g2n 1
CIP2 injp2 g2p 1
* summing-node parasitics (switch junctions), bench estimate
CPS2 s2p 0 10f
CNS2 s2n 0 10f
* wiring between the cells (spice/fanrise.spice)
CWS2P s2p 0 7f
CWS2N s2n 0 3f
CWF2P f2p 0 7f
CWF2N f2n 0 7f
CWC2 cm2 0 15f
CWV2 vb2 0 10f
* Cint1: 16 units a side, top plate on the summing node (s2p is the inn side, closed to outp)
XCIP2_1 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_2 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_3 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_4 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_5 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_6 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_7 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_8 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_9 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_10 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_11 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_12 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_13 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_14 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_15 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2_16 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_1 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_2 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_3 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_4 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_5 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_6 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_7 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_8 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_9 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_10 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_11 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_12 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_13 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_14 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_15 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2_16 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* CMFB Cc: 2 units a side, top plate on cmfb
XCCP2_1 cm2 o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCP2_2 cm2 o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN2_1 cm2 o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN2_2 cm2 o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* CMFB Cr laid across (out, cmfb) in p2: 1 unit a side
XCRP2_1 cm2 o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCRN2_1 cm2 o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* Cs: 8 units a side from the summing node to its floating bottom plate bs2p / bs2n
XCSP2_1 s2p bs2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_2 s2p bs2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_3 s2p bs2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_4 s2p bs2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_5 s2p bs2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_6 s2p bs2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_7 s2p bs2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_8 s2p bs2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_1 s2n bs2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_2 s2n bs2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_3 s2n bs2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_4 s2n bs2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_5 s2n bs2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_6 s2n bs2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_7 s2n bs2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_8 s2n bs2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* Cdac: 8 units a side from the summing node to its floating bottom plate bd2p / bd2n
XCDP2_1 s2p bd2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP2_2 s2p bd2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP2_3 s2p bd2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP2_4 s2p bd2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP2_5 s2p bd2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP2_6 s2p bd2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP2_7 s2p bd2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP2_8 s2p bd2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN2_1 s2n bd2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN2_2 s2n bd2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN2_3 s2n bd2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN2_4 s2n bd2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN2_5 s2n bd2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN2_6 s2n bd2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN2_7 s2n bd2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN2_8 s2n bd2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* bottom-plate parasitics to ground: Cs 60 fF, Cdac 95 fF a side
CBSP2 bs2p 0 60f
CBSN2 bs2n 0 60f
CBDP2 bd2p 0 95f
CBDN2 bd2n 0 95f
* DC paths of the floating plates (open for AC)
LBSP2 vcmb bs2p 1e15
LBSN2 vcmb bs2n 1e15
LBDP2 vcmb bd2p 1e15
LBDN2 vcmb bd2n 1e15

.save v(s1p) v(s1n) v(g1p) v(g1n) v(o1p) v(o1n)
.save v(s2p) v(s2n) v(g2p) v(g2n)
.control
op
ac dec 50 0.1 1g
let t1 = -(v(s1p)-v(s1n))/(v(g1n)-v(g1p))
let t2 = -(v(s2p)-v(s2n))/(v(g2n)-v(g2p))
let a1 = -(v(o1p)-v(o1n))/(v(g1n)-v(g1p))
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let a1db = db(a1)
meas ac ugf_hz when t1db=0 fall=1
meas ac ugf_p2float_hz when t2db=0 fall=1
meas ac phase_deg find t1ph at=ugf_hz
meas ac phase_p2float_deg find t2ph at=ugf_p2float_hz
meas ac dc_gain_db find a1db at=0.1
let pm_p1_deg = 180 + phase_deg
let pm_p2float_deg = 180 + phase_p2float_deg
let pm_deg = pm_p1_deg
if pm_p2float_deg < pm_deg
  let pm_deg = pm_p2float_deg
end
echo "dc_gain_db = $&dc_gain_db"
echo "pm_p1_deg = $&pm_p1_deg"
echo "pm_p2float_deg = $&pm_p2float_deg"
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "ugf_p2float_hz = $&ugf_p2float_hz"
.endc
.end
