OTA2 loop gain in the p1 and p2 configurations of int2, DC gain, idle current
* Hazard: the loop break leaves the OTA's gate capacitance off the summing node, so T
* reads a little high and the phase margin a little low (pessimistic).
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
* CMFB Cc: 4 units a side, top plate on cmfb
XCCP1_1 cm1 o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP1_2 cm1 o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP1_3 cm1 o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP1_4 cm1 o1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN1_1 cm1 o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN1_2 cm1 o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN1_3 cm1 o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN1_4 cm1 o1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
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
* CMFB Cc: 4 units a side, top plate on cmfb
XCCP2_1 cm2 o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP2_2 cm2 o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP2_3 cm2 o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP2_4 cm2 o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN2_1 cm2 o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN2_2 cm2 o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN2_3 cm2 o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN2_4 cm2 o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* p2: C2s = 4 units a side from the summing node to the top-plate side
XCSP2_1 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSP2_2 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSP2_3 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSP2_4 s2p vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN2_1 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN2_2 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN2_3 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN2_4 s2n vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* CMFB Cr laid across (out, cmfb) in p2: 2 units a side
XCRP2_1 cm2 o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRP2_2 cm2 o2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRN2_1 cm2 o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRN2_2 cm2 o2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ================= copy 3: p1 configuration, common-mode loop =================
VMA3 vdd vdda3 0
IIB3 vdd ib3 {ibias}
XB3 ib3 vcmi3 nb1_3 nb2_3 nbt_3 nbc_3 vdd 0 fr_bias
* the other clients of fr_bias: PMOS diodes to VDD as in their cells
XD1_3 nb1_3 nb1_3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDT_3 nbt_3 nbt_3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDC_3 nbc_3 nbc_3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XO3 s3n s3p o3p o3n cm3 vb3 nb2_3 vdda3 0 fr_ota2
* DC servos (bench only)
BCM3 cmx3 0 v = v(vb3) + 30*((v(o3p)+v(o3n))/2 - v(vcmb))
LCM3 cmx3 cm3 1e15
BDN3 dcn3 0 v = v(vcmi3) + 0.5*(v(o3p)-v(o3n))
BDP3 dcp3 0 v = v(vcmi3) - 0.5*(v(o3p)-v(o3n))
LSN3 dcn3 s3p 1e15
LSP3 dcp3 s3n 1e15
* summing-node parasitics (switch junctions and wiring), bench estimate
CPS3 s3p 0 5f
CNS3 s3n 0 5f
* Cint2: 8 units a side, top plate on the summing node
XCIP3_1 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP3_2 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP3_3 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP3_4 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP3_5 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP3_6 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP3_7 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP3_8 s3p o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN3_1 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN3_2 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN3_3 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN3_4 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN3_5 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN3_6 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN3_7 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN3_8 s3n o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* CMFB Cc: 4 units a side, top plate on cmfb
XCCP3_1 cc3 o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP3_2 cc3 o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP3_3 cc3 o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP3_4 cc3 o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN3_1 cc3 o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN3_2 cc3 o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN3_3 cc3 o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN3_4 cc3 o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* p1 load: both fr_sum C2 (8 units each), 16 units a side
XCLP3_1 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_2 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_3 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_4 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_5 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_6 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_7 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_8 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_9 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_10 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_11 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_12 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_13 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_14 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_15 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP3_16 vcmb o3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_1 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_2 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_3 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_4 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_5 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_6 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_7 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_8 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_9 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_10 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_11 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_12 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_13 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_14 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_15 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLN3_16 vcmb o3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* CM loop break at cmfb: gates on cm3, Cc plates on cc3; voltage injection
* in series, current injection into cc3 (double injection)
VINJ3 cm3 cc3 dc 0 ac 1
IINJ3 0 cc3 dc 0 ac 0

* ================= copy 4: p2 configuration, common-mode loop =================
VMA4 vdd vdda4 0
IIB4 vdd ib4 {ibias}
XB4 ib4 vcmi4 nb1_4 nb2_4 nbt_4 nbc_4 vdd 0 fr_bias
* the other clients of fr_bias: PMOS diodes to VDD as in their cells
XD1_4 nb1_4 nb1_4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDT_4 nbt_4 nbt_4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDC_4 nbc_4 nbc_4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XO4 s4n s4p o4p o4n cm4 vb4 nb2_4 vdda4 0 fr_ota2
* DC servos (bench only)
BCM4 cmx4 0 v = v(vb4) + 30*((v(o4p)+v(o4n))/2 - v(vcmb))
LCM4 cmx4 cm4 1e15
BDN4 dcn4 0 v = v(vcmi4) + 0.5*(v(o4p)-v(o4n))
BDP4 dcp4 0 v = v(vcmi4) - 0.5*(v(o4p)-v(o4n))
LSN4 dcn4 s4p 1e15
LSP4 dcp4 s4n 1e15
* summing-node parasitics (switch junctions and wiring), bench estimate
CPS4 s4p 0 5f
CNS4 s4n 0 5f
* Cint2: 8 units a side, top plate on the summing node
XCIP4_1 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP4_2 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP4_3 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP4_4 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP4_5 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP4_6 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP4_7 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP4_8 s4p o4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN4_1 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN4_2 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN4_3 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN4_4 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN4_5 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN4_6 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN4_7 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN4_8 s4n o4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* CMFB Cc: 4 units a side, top plate on cmfb
XCCP4_1 cc4 o4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP4_2 cc4 o4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP4_3 cc4 o4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP4_4 cc4 o4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN4_1 cc4 o4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN4_2 cc4 o4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN4_3 cc4 o4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN4_4 cc4 o4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* p2: C2s = 4 units a side from the summing node to the top-plate side
XCSP4_1 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSP4_2 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSP4_3 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSP4_4 s4p vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN4_1 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN4_2 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN4_3 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN4_4 s4n vcmb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* CMFB Cr laid across (out, cmfb) in p2: 2 units a side
XCRP4_1 cc4 o4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRP4_2 cc4 o4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRN4_1 cc4 o4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRN4_2 cc4 o4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* CM loop break at cmfb: gates on cm4, Cc plates on cc4; voltage injection
* in series, current injection into cc4 (double injection)
VINJ4 cm4 cc4 dc 0 ac 1
IINJ4 0 cc4 dc 0 ac 0

* only the nodes the figures use
.save v(s1p) v(s1n) v(g1p) v(g1n) v(o1p) v(o1n) v(s2p) v(s2n) v(g2p) v(g2n) v(o2p) v(o2n)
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
* common-mode loops of copies 3 and 4: voltage, then current injection, from 100 Hz
* (below that the bench's 1e15 H servo starts to load cmfb)
set wr_singlescale
set wr_vecnames
option numdgt=7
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
