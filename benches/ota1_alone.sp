OTA1 alone in int1's p1 configuration: loop gain, phase margin and DC gain
* The drawn fr_ota1 without fr_bias: its 1 uA reference sink and vcmi (0.45 V) are bench
* elements; otherwise copy 1 of benches/ota1_ac.sp (loads, servos and loop break as
* described there).  dc_gain_db at 0.1 Hz, pm_deg and ugf_hz at unity loop gain.
VDD vdd 0 {vdd}
VCMB vcmb 0 {vcm}

VMA1 vdd vdda1 0
* fr_bias's part as bench elements: the 1 uA sink at ibias and vcmi
INB1 nb1_1 0 {ibias}
VCMI1 vcmi1 0 0.45
XO1 g1p g1n o1p o1n cm1 f1p f1n vb1 nb1_1 vdda1 0 fr_ota1
* trim at mid-code: common-mode current into the fold nodes
ITP1 vdd f1p 0.384u
ITN1 vdd f1n 0.378u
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
* summing-node parasitics (switch junctions and wiring), bench estimate
CPS1 s1p 0 10f
CNS1 s1n 0 10f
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

.save v(s1p) v(s1n) v(g1p) v(g1n) v(o1p) v(o1n)
.control
op
ac dec 50 0.1 1g
let t1 = -(v(s1p)-v(s1n))/(v(g1n)-v(g1p))
let a1 = -(v(o1p)-v(o1n))/(v(g1n)-v(g1p))
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
let a1db = db(a1)
meas ac ugf_hz when t1db=0 fall=1
meas ac phase_deg find t1ph at=ugf_hz
meas ac dc_gain_db find a1db at=0.1
let pm_deg = 180 + phase_deg
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
.endc
.end
