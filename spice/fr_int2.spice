* fr_int2: the second integrator's switched capacitors around fr_ota2

.subckt fr_int2 v1p v1n vcm vcmi sump sumn outp outn cmfb vbcm
+ p1 p1b p1d p1db p2 p2b rst rstb VDD VSS
* --- sampling of v1 at p1d ---
XNSIP v1p p1d bp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSIP v1p p1db bp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSIN v1n p1d bn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSIN v1n p1db bn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- bottom-plate short in p2 ---
XNSH bp p2 bn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSH bp p2b bn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- top plates: p1 to vcmi, p2 to the summing nodes (lvt NMOS at 0.45 V, W = 1) ---
XNT1P tpp p1 vcmi VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT1N tpn p1 vcmi VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT2P tpp p2 sump VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT2N tpn p2 sumn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- reset: summing nodes to vcmi, outputs to vcm, cmfb to vbcm ---
XNRSP sump rst vcmi VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRSN sumn rst vcmi VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNROP outp rst vcm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPROP outp rstb vcm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRON outn rst vcm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRON outn rstb vcm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRC cmfb rst vbcm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRC cmfb rstb vbcm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- SC CMFB switches: small balanced T-gates (lvt NMOS and pfet, both W = 0.42,
*     L = 0.15), so that their gate charges nearly cancel on Cr; about 23 kohm at
*     0.8 V at ss_cold x 0.1 pF = 2.3 ns ---
XNR1P rop p1 vcm VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR1P rop p1b vcm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNR1N ron p1 vcm VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR1N ron p1b vcm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB1P rcp p1 vbcm VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB1P rcp p1b vbcm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB1N rcn p1 vbcm VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB1N rcn p1b vbcm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNR2P rop p2 outp VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR2P rop p2b outp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNR2N ron p2 outn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR2N ron p2b outn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB2P rcp p2 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2P rcp p2b cmfb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB2N rcn p2 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2N rcn p2b cmfb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- capacitors: C2s 4 units = 0.2 pF a side (top plate c0 on the top-plate node) ---
XCSP1 tpp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSP2 tpp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSP3 tpp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSP4 tpp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN1 tpn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN2 tpn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN3 tpn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN4 tpn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* Cint2: 8 units = 0.4 pF a side, top plate on the summing node
XCIP1 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP2 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP3 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP4 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP5 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP6 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP7 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP8 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN8 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* CMFB Cc: 4 units = 0.2 pF a side; Cr: 2 units = 0.1 pF a side (0.1 / 0.05 pF left
* OTA2's output CM 22 mV high at tt: switch charge on so small a Cr; Design failures, whole modulator 3)
XCCP1 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP2 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP3 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP4 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN1 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN2 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN3 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN4 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRP1 rcp rop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRP2 rcp rop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRN1 rcn ron sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRN2 rcn ron sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* --- estimated wire loads ---
Cw_bp bp VSS 5f
Cw_bn bn VSS 5f
Cw_sump sump VSS 5f
Cw_sumn sumn VSS 5f
Cw_outp outp VSS 10f
Cw_outn outn VSS 10f
Cw_cmfb cmfb VSS 3f
.ends fr_int2
