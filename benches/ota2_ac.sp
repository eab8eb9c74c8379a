OTA2 loop gain in the p1 and p2 configurations of int2, DC gain, idle current
* Two copies, each with its own fr_bias (ib2 feeds the OTA): copy 1 in int2's p1
* configuration, copy 2 in p2.  Loads from cap_mim_m3_1 50 fF units (w = l = 4.85, as fr_int2):
*   p1: Cint2 = 8 units (0.4 pF) from each output to its summing node (only parasitics there);
*       load = both fr_sum C2 = 16 units (0.8 pF) a side; CMFB Cc = 2 units a side to cmfb.
*   p2: Cint2 = 8 units feedback; C2s = 4 units (0.2 pF) from the summing node to the
*       top-plate side (bottom plates shorted P to N: AC ground for the differential loop);
*       CMFB Cc 2 units + Cr 1 unit a side to cmfb; no sampling load.
* Bench-only ideal elements (never in a cell): the host's IBIAS; a DC servo for the output
* common mode (Bcm on cmfb through 1e15 H); a DC servo for the differential operating point
* (summing nodes and gates fed through 1e15 H from vcmi -+ (outp - outn)/2); the loop break at
* the OTA gates (each gate fed for AC through 1 F from vinj = +-1/2, its summing node left
* on the real network).  T = -(v(sump) - v(sumn)) / (v(gate inn) - v(gate inp)); the summing
* node misses the OTA's gate capacitance, so T reads a little high (PM pessimistic; see
* ota1_ac.sp for the comparison with an exact two-injection measurement).
* dc_gain_db: -(v(outp) - v(outn)) / vinj at 0.1 Hz, the worse copy.
* cm_gain_db, cm_gain: output common mode / cmfb at 0.1 Hz (second AC run, copy 2), in dB
* and signed (negative: cmfb up pulls the common mode down).
* cm_offset_mv: V*(cmfb) - vbcm of copy 2, the output CM error that int2's SC CMFB leaves.
* vos_mv: input-referred offset of copy 2, read as outp - outn under the unity DC servo.
* vcmi_v: fr_bias's vcmi.  i_ota_ua: OTA2's supply current at the operating point.
VDD vdd 0 {vdd}
VCMB vcmb 0 {vcm}

* ================= copy 1: p1 configuration =================
VMA1 vdd vdda1 0
IIB1 vdd ib1 {ibias}
XB1 ib1 vcmi1 nb1_1 nb2_1 nbt_1 nbc_1 vdd 0 fr_bias
* the other clients of fr_bias: PMOS diodes to VDD as in their cells
XD1_1 nb1_1 nb1_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDT_1 nbt_1 nbt_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDC_1 nbc_1 nbc_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XO1 g1p g1n o1p o1n cm1 vb1 nb2_1 vdda1 0 fr_ota2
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
CPS1 s1p 0 5f
CNS1 s1n 0 5f
* Cint2: 8 units a side, top plate on the summing node
XCIP1_1 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP1_2 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP1_3 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP1_4 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP1_5 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP1_6 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP1_7 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP1_8 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN1_1 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN1_2 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN1_3 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN1_4 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN1_5 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN1_6 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN1_7 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN1_8 s1n o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* CMFB Cc: 2 units a side, top plate on cmfb
XCCP1_1 cm1 o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP1_2 cm1 o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN1_1 cm1 o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN1_2 cm1 o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* p1 load: both fr_sum C2 (8 units each), 16 units a side
XCLP1_1 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_2 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_3 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_4 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_5 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_6 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_7 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_8 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_9 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_10 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_11 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_12 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_13 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_14 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_15 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP1_16 vcmb o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_1 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_2 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_3 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_4 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_5 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_6 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_7 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_8 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_9 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_10 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_11 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_12 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_13 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_14 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_15 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN1_16 vcmb o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ================= copy 2: p2 configuration =================
VMA2 vdd vdda2 0
IIB2 vdd ib2 {ibias}
XB2 ib2 vcmi2 nb1_2 nb2_2 nbt_2 nbc_2 vdd 0 fr_bias
* the other clients of fr_bias: PMOS diodes to VDD as in their cells
XD1_2 nb1_2 nb1_2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDT_2 nbt_2 nbt_2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDC_2 nbc_2 nbc_2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XO2 g2p g2n o2p o2n cm2 vb2 nb2_2 vdda2 0 fr_ota2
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
* common-mode probe on cmfb (off in the loop-gain run)
VCA2 cmac2 0 dc 0 ac 0
CCA2 cmac2 cm2 1
* summing-node parasitics (switch junctions and wiring), bench estimate
CPS2 s2p 0 5f
CNS2 s2n 0 5f
* Cint2: 8 units a side, top plate on the summing node
XCIP2_1 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP2_2 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP2_3 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP2_4 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP2_5 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP2_6 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP2_7 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP2_8 s2p o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN2_1 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN2_2 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN2_3 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN2_4 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN2_5 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN2_6 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN2_7 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN2_8 s2n o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* CMFB Cc: 2 units a side, top plate on cmfb
XCCP2_1 cm2 o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP2_2 cm2 o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN2_1 cm2 o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN2_2 cm2 o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* p2: C2s = 4 units a side from the summing node to the top-plate side
XCSP2_1 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSP2_2 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSP2_3 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSP2_4 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN2_1 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN2_2 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN2_3 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN2_4 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* CMFB Cr laid across (out, cmfb) in p2: 1 unit a side
XCRP2_1 cm2 o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRN2_1 cm2 o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* only the nodes the figures use
.save v(s1p) v(s1n) v(g1p) v(g1n) v(o1p) v(o1n) v(s2p) v(s2n) v(g2p) v(g2n) v(o2p) v(o2n)
.save v(cm2) v(vb2) v(vcmi2) vma1#branch
.control
op
let i_ota_ua = i(vma1)*1e6
echo "i_ota_ua = $&i_ota_ua"
let cm_offset_mv = (v(cm2)-v(vb2))*1000
let vcmi_v = v(vcmi2)
echo "cm_offset_mv = $&cm_offset_mv"
echo "vcmi_v = $&vcmi_v"
let vos_mv = (v(o2p)-v(o2n))*1000
echo "vos_mv = $&vos_mv"
ac dec 50 0.1 1g
let t1 = -(v(s1p)-v(s1n))/(v(g1n)-v(g1p))
let t2 = -(v(s2p)-v(s2n))/(v(g2n)-v(g2p))
let a1 = -(v(o1p)-v(o1n))/(v(g1n)-v(g1p))
let a2 = -(v(o2p)-v(o2n))/(v(g2n)-v(g2p))
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let a1db = db(a1)
let a2db = db(a2)
meas ac ugf_p1_hz when t1db=0 fall=1
meas ac ugf_p2_hz when t2db=0 fall=1
meas ac phase_p1_deg find t1ph at=ugf_p1_hz
meas ac phase_p2_deg find t2ph at=ugf_p2_hz
meas ac gain_p1_db find a1db at=0.1
meas ac gain_p2_db find a2db at=0.1
let pm_p1_deg = 180 + phase_p1_deg
let pm_p2_deg = 180 + phase_p2_deg
let pm_deg = pm_p1_deg
if pm_p2_deg < pm_p1_deg
  let pm_deg = pm_p2_deg
end
let dc_gain_db = gain_p1_db
if gain_p2_db < gain_p1_db
  let dc_gain_db = gain_p2_db
end
echo "dc_gain_db = $&dc_gain_db"
echo "pm_p1_deg = $&pm_p1_deg"
echo "pm_p2_deg = $&pm_p2_deg"
echo "pm_deg = $&pm_deg"
echo "ugf_p1_hz = $&ugf_p1_hz"
echo "ugf_p2_hz = $&ugf_p2_hz"
alter @vin2[acmag] = 0
alter @vip2[acmag] = 0
alter @vca2[acmag] = 1
ac dec 10 0.1 10
let acm = (v(o2p)+v(o2n))/2/v(cm2)
let acmdb = db(acm)
let acmre = real(acm)
meas ac cm_gain_db find acmdb at=0.1
meas ac cm_gain find acmre at=0.1
echo "cm_gain_db = $&cm_gain_db"
echo "cm_gain = $&cm_gain"
.endc
.end
