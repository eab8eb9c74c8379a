OTA1 loop gain in int1's p1, p2 and floating-plate (p2float) configurations, DC gain, idle current
* Hazards: the loop break leaves OTA1's gate capacitance off the summing node, so T
* reads high and the p1 margin 3 to 4 deg low (pessimistic); p2float's bottom-plate
* parasitics (Cs 60 fF, Cdac 95 fF) are a floor, so its margin is a bound.
VDD vdd 0 {vdd}
VCMB vcmb 0 {vcm}

* ================= copy 1: p1 configuration =================
VMA1 vdd vdda1 0
IIB1 vdd ib1 {ibias}
XB1 ib1 vcmi1 nb1_1 nb2_1 nbt_1 nbc_1 vdd 0 fr_bias
* the other clients of fr_bias: PMOS diodes to VDD as in their cells
XD2_1 nb2_1 nb2_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDT_1 nbt_1 nbt_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDC_1 nbc_1 nbc_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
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

* ================= copy 2: p2 configuration =================
VMA2 vdd vdda2 0
IIB2 vdd ib2 {ibias}
XB2 ib2 vcmi2 nb1_2 nb2_2 nbt_2 nbc_2 vdd 0 fr_bias
* the other clients of fr_bias: PMOS diodes to VDD as in their cells
XD2_2 nb2_2 nb2_2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDT_2 nbt_2 nbt_2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDC_2 nbc_2 nbc_2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
* common-mode probe on cmfb (off in the loop-gain run)
VCA2 cmac2 0 dc 0 ac 0
CCA2 cmac2 cm2 1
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
* p2: Cs + Cdac = 16 units a side from the summing node to the top-plate side
XCSP2_1 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_2 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_3 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_4 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_5 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_6 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_7 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_8 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_9 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_10 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_11 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_12 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_13 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_14 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_15 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2_16 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_1 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_2 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_3 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_4 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_5 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_6 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_7 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_8 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_9 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_10 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_11 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_12 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_13 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_14 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_15 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2_16 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* CMFB Cr laid across (out, cmfb) in p2: 1 unit a side
XCRP2_1 cm2 o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCRN2_1 cm2 o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ================= copy 3: p1 configuration, common-mode loop =================
VMA3 vdd vdda3 0
IIB3 vdd ib3 {ibias}
XB3 ib3 vcmi3 nb1_3 nb2_3 nbt_3 nbc_3 vdd 0 fr_bias
* the other clients of fr_bias: PMOS diodes to VDD as in their cells
XD2_3 nb2_3 nb2_3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDT_3 nbt_3 nbt_3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDC_3 nbc_3 nbc_3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XO3 s3n s3p o3p o3n cm3 f3p f3n vb3 nb1_3 vdda3 0 fr_ota1
* trim at mid-code: common-mode current into the fold nodes
ITP3 vdd f3p 0.381u
ITN3 vdd f3n 0.381u
* DC servos (bench only)
BCM3 cmx3 0 v = v(vb3) + 30*((v(o3p)+v(o3n))/2 - v(vcmb))
LCM3 cmx3 cm3 1e15
BDN3 dcn3 0 v = v(vcmi3) + 0.5*(v(o3p)-v(o3n))
BDP3 dcp3 0 v = v(vcmi3) - 0.5*(v(o3p)-v(o3n))
LSN3 dcn3 s3p 1e15
LSP3 dcp3 s3n 1e15
* summing-node parasitics (switch junctions), bench estimate
CPS3 s3p 0 10f
CNS3 s3n 0 10f
* wiring between the cells (spice/fanrise.spice)
CWS3P s3p 0 7f
CWS3N s3n 0 3f
CWF3P f3p 0 7f
CWF3N f3n 0 7f
CWC3 cc3 0 15f
CWV3 vb3 0 10f
* Cint1: 16 units a side, top plate on the summing node (s3p is the inn side, closed to outp)
XCIP3_1 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_2 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_3 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_4 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_5 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_6 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_7 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_8 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_9 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_10 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_11 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_12 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_13 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_14 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_15 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3_16 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_1 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_2 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_3 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_4 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_5 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_6 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_7 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_8 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_9 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_10 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_11 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_12 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_13 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_14 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_15 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3_16 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* CMFB Cc: 2 units a side, top plate on cmfb
XCCP3_1 cc3 o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCP3_2 cc3 o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN3_1 cc3 o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN3_2 cc3 o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* p1 sampling load: 4 units a side (int2 C2s 0.2 pF + two fr_sum C1 0.4 pF)
XCLP3_1 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLP3_2 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLP3_3 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLP3_4 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN3_1 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN3_2 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN3_3 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN3_4 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* CM loop break at cmfb: gates on cm3, Cc plates on cc3; voltage injection
* in series, current injection into cc3 (double injection)
VINJ3 cm3 cc3 dc 0 ac 1
IINJ3 0 cc3 dc 0 ac 0

* ================= copy 4: p2 configuration, common-mode loop =================
VMA4 vdd vdda4 0
IIB4 vdd ib4 {ibias}
XB4 ib4 vcmi4 nb1_4 nb2_4 nbt_4 nbc_4 vdd 0 fr_bias
* the other clients of fr_bias: PMOS diodes to VDD as in their cells
XD2_4 nb2_4 nb2_4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDT_4 nbt_4 nbt_4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDC_4 nbc_4 nbc_4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XO4 s4n s4p o4p o4n cm4 f4p f4n vb4 nb1_4 vdda4 0 fr_ota1
* trim at mid-code: common-mode current into the fold nodes
ITP4 vdd f4p 0.381u
ITN4 vdd f4n 0.381u
* DC servos (bench only)
BCM4 cmx4 0 v = v(vb4) + 30*((v(o4p)+v(o4n))/2 - v(vcmb))
LCM4 cmx4 cm4 1e15
BDN4 dcn4 0 v = v(vcmi4) + 0.5*(v(o4p)-v(o4n))
BDP4 dcp4 0 v = v(vcmi4) - 0.5*(v(o4p)-v(o4n))
LSN4 dcn4 s4p 1e15
LSP4 dcp4 s4n 1e15
* summing-node parasitics (switch junctions), bench estimate
CPS4 s4p 0 10f
CNS4 s4n 0 10f
* wiring between the cells (spice/fanrise.spice)
CWS4P s4p 0 7f
CWS4N s4n 0 3f
CWF4P f4p 0 7f
CWF4N f4n 0 7f
CWC4 cc4 0 15f
CWV4 vb4 0 10f
* Cint1: 16 units a side, top plate on the summing node (s4p is the inn side, closed to outp)
XCIP4_1 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_2 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_3 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_4 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_5 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_6 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_7 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_8 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_9 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_10 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_11 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_12 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_13 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_14 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_15 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4_16 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_1 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_2 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_3 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_4 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_5 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_6 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_7 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_8 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_9 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_10 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_11 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_12 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_13 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_14 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_15 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4_16 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* CMFB Cc: 2 units a side, top plate on cmfb
XCCP4_1 cc4 o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCP4_2 cc4 o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN4_1 cc4 o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN4_2 cc4 o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* p2: Cs + Cdac = 16 units a side from the summing node to the top-plate side
XCSP4_1 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_2 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_3 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_4 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_5 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_6 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_7 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_8 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_9 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_10 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_11 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_12 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_13 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_14 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_15 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4_16 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_1 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_2 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_3 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_4 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_5 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_6 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_7 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_8 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_9 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_10 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_11 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_12 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_13 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_14 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_15 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4_16 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* CMFB Cr laid across (out, cmfb) in p2: 1 unit a side
XCRP4_1 cc4 o4p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCRN4_1 cc4 o4n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* CM loop break at cmfb: gates on cm4, Cc plates on cc4; voltage injection
* in series, current injection into cc4 (double injection)
VINJ4 cm4 cc4 dc 0 ac 1
IINJ4 0 cc4 dc 0 ac 0

* ================= copy 5: p2 before pdac2, bottom plates floating =================
VMA5 vdd vdda5 0
IIB5 vdd ib5 {ibias}
XB5 ib5 vcmi5 nb1_5 nb2_5 nbt_5 nbc_5 vdd 0 fr_bias
* the other clients of fr_bias: PMOS diodes to VDD as in their cells
XD2_5 nb2_5 nb2_5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDT_5 nbt_5 nbt_5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDC_5 nbc_5 nbc_5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XO5 g5p g5n o5p o5n cm5 f5p f5n vb5 nb1_5 vdda5 0 fr_ota1
* trim at mid-code: common-mode current into the fold nodes
ITP5 vdd f5p 0.381u
ITN5 vdd f5n 0.381u
* DC servos (bench only)
BCM5 cmx5 0 v = v(vb5) + 30*((v(o5p)+v(o5n))/2 - v(vcmb))
LCM5 cmx5 cm5 1e15
BDN5 dcn5 0 v = v(vcmi5) + 0.5*(v(o5p)-v(o5n))
BDP5 dcp5 0 v = v(vcmi5) - 0.5*(v(o5p)-v(o5n))
LGN5 dcn5 g5n 1e15
LGP5 dcp5 g5p 1e15
LSN5 dcn5 s5p 1e15
LSP5 dcp5 s5n 1e15
* AC injection at the gates (inn +1/2, inp -1/2)
VIN5 injn5 0 dc 0 ac 0.5
VIP5 injp5 0 dc 0 ac -0.5
CIN5 injn5 g5n 1
CIP5 injp5 g5p 1
* summing-node parasitics (switch junctions), bench estimate
CPS5 s5p 0 10f
CNS5 s5n 0 10f
* wiring between the cells (spice/fanrise.spice)
CWS5P s5p 0 7f
CWS5N s5n 0 3f
CWF5P f5p 0 7f
CWF5N f5n 0 7f
CWC5 cm5 0 15f
CWV5 vb5 0 10f
* Cint1: 16 units a side, top plate on the summing node (s5p is the inn side, closed to outp)
XCIP5_1 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_2 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_3 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_4 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_5 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_6 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_7 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_8 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_9 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_10 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_11 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_12 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_13 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_14 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_15 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5_16 s5p o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_1 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_2 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_3 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_4 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_5 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_6 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_7 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_8 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_9 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_10 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_11 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_12 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_13 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_14 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_15 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5_16 s5n o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* CMFB Cc: 2 units a side, top plate on cmfb
XCCP5_1 cm5 o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCP5_2 cm5 o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN5_1 cm5 o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN5_2 cm5 o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* Cs: 8 units a side from the summing node to its floating bottom plate bs5p / bs5n
XCSP5_1 s5p bs5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP5_2 s5p bs5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP5_3 s5p bs5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP5_4 s5p bs5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP5_5 s5p bs5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP5_6 s5p bs5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP5_7 s5p bs5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP5_8 s5p bs5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN5_1 s5n bs5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN5_2 s5n bs5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN5_3 s5n bs5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN5_4 s5n bs5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN5_5 s5n bs5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN5_6 s5n bs5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN5_7 s5n bs5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN5_8 s5n bs5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* Cdac: 8 units a side from the summing node to its floating bottom plate bd5p / bd5n
XCDP5_1 s5p bd5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP5_2 s5p bd5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP5_3 s5p bd5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP5_4 s5p bd5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP5_5 s5p bd5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP5_6 s5p bd5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP5_7 s5p bd5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP5_8 s5p bd5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN5_1 s5n bd5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN5_2 s5n bd5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN5_3 s5n bd5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN5_4 s5n bd5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN5_5 s5n bd5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN5_6 s5n bd5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN5_7 s5n bd5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN5_8 s5n bd5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* bottom-plate parasitics to ground: Cs 60 fF, Cdac 95 fF a side
CBSP5 bs5p 0 60f
CBSN5 bs5n 0 60f
CBDP5 bd5p 0 95f
CBDN5 bd5n 0 95f
* DC paths of the floating plates (open for AC)
LBSP5 vcmb bs5p 1e15
LBSN5 vcmb bs5n 1e15
LBDP5 vcmb bd5p 1e15
LBDN5 vcmb bd5n 1e15
* CMFB Cr laid across (out, cmfb) in p2: 1 unit a side
XCRP5_1 cm5 o5p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCRN5_1 cm5 o5n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* only the nodes the figures use
.save v(s1p) v(s1n) v(g1p) v(g1n) v(o1p) v(o1n) v(s2p) v(s2n) v(g2p) v(g2n) v(o2p) v(o2n)
.save v(s5p) v(s5n) v(g5p) v(g5n) v(o5p) v(o5n)
.save v(cm2) v(vb2) v(vcmi2) vma1#branch
.save v(cc3) v(cm3) v(cc4) v(cm4) vinj3#branch vinj4#branch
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
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 50 0.1 1g
let t1 = -(v(s1p)-v(s1n))/(v(g1n)-v(g1p))
let t2 = -(v(s2p)-v(s2n))/(v(g2n)-v(g2p))
let t5 = -(v(s5p)-v(s5n))/(v(g5n)-v(g5p))
let a1 = -(v(o1p)-v(o1n))/(v(g1n)-v(g1p))
let a2 = -(v(o2p)-v(o2n))/(v(g2n)-v(g2p))
let a5 = -(v(o5p)-v(o5n))/(v(g5n)-v(g5p))
let t1db = db(t1)
let t2db = db(t2)
let t5db = db(t5)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let t5ph = 180/pi*cph(t5)
let a1db = db(a1)
let a2db = db(a2)
let a5db = db(a5)
meas ac ugf_p1_hz when t1db=0 fall=1
meas ac ugf_p2_hz when t2db=0 fall=1
meas ac ugf_p2float_hz when t5db=0 fall=1
meas ac phase_p1_deg find t1ph at=ugf_p1_hz
meas ac phase_p2_deg find t2ph at=ugf_p2_hz
meas ac phase_p2float_deg find t5ph at=ugf_p2float_hz
meas ac gain_p1_db find a1db at=0.1
meas ac gain_p2_db find a2db at=0.1
meas ac gain_p2float_db find a5db at=0.1
let pm_p1_deg = 180 + phase_p1_deg
let pm_p2_deg = 180 + phase_p2_deg
let pm_p2float_deg = 180 + phase_p2float_deg
let pm_deg = pm_p1_deg
if pm_p2_deg < pm_deg
  let pm_deg = pm_p2_deg
end
if pm_p2float_deg < pm_deg
  let pm_deg = pm_p2float_deg
end
let dc_gain_db = gain_p1_db
if gain_p2_db < dc_gain_db
  let dc_gain_db = gain_p2_db
end
if gain_p2float_db < dc_gain_db
  let dc_gain_db = gain_p2float_db
end
echo "dc_gain_db = $&dc_gain_db"
echo "pm_p1_deg = $&pm_p1_deg"
echo "pm_p2_deg = $&pm_p2_deg"
echo "pm_p2float_deg = $&pm_p2float_deg"
echo "pm_deg = $&pm_deg"
echo "ugf_p1_hz = $&ugf_p1_hz"
echo "ugf_p2_hz = $&ugf_p2_hz"
echo "ugf_p2float_hz = $&ugf_p2float_hz"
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
* common-mode loops of copies 3 and 4: voltage, then current injection, from 100 Hz
* (below that the bench's 1e15 H servo starts to load cmfb)
ac dec 50 100 1g
wrdata cm_v.txt v(cc3) v(cm3) v(cc4) v(cm4)
alter @vinj3[acmag] = 0
alter @vinj4[acmag] = 0
alter @iinj3[acmag] = 1
alter @iinj4[acmag] = 1
ac dec 50 100 1g
wrdata cm_i.txt i(vinj3) i(vinj4)
.endc
.end
