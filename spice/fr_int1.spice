* fr_int1: the first integrator's switched capacitors around fr_ota1

.subckt fr_int1 inp inn vcm vcmi tpp tpn sump sumn outp outn cmfb vbcm
+ p1 p1b p1d p1db p1x p1xb p1c p1cb p2 p2b pdac2 pdac2b rst rstb VDD VSS

* --- input sampling, p1x: T-gates, W = 4 (tau 95 ns in a 3.9 us phase) ---
XNIP inp p1x bp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPIP inp p1xb bp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNIN inn p1x bn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPIN inn p1xb bn VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- calibration short, p1c: bottom plates to vcm (0.8 V), W = 4 as above ---
XNCP vcm p1c bp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCP vcm p1cb bp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCN vcm p1c bn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCN vcm p1cb bn VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- bottom-plate short at pdac2 (moves Cs x vin/2 a side; 2 pF in series, 1 pF:
*     31 kohm x 1 pF = 31 ns, inside OTA1's own settling) ---
XNSH bp pdac2 bn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPSH bp pdac2b bn VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- top plates: p1 to vcmi, p2 to the summing nodes; lvt NMOS at 0.45 V, W = 2:
*     about 2 kohm at ss_cold, x 4 pF (Cs + Cdac) = 8 ns ---
XNT1P tpp p1 vcmi VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT1N tpn p1 vcmi VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT2P tpp p2 sump VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT2N tpn p2 sumn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- reset (rst): summing nodes to vcmi (lvt NMOS), outputs to vcm (T-gate), cmfb to vbcm ---
XNRSP sump rst vcmi VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRSN sumn rst vcmi VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNROP outp rst vcm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPROP outp rstb vcm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRON outn rst vcm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRON outn rstb vcm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRC cmfb rst vbcm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRC cmfb rstb vbcm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- SC CMFB: Cr refresh in p1 (vcm, vbcm), across (out, cmfb) in p2; T-gates W = 1:
*     about 120 kohm worst x 0.25 pF = 30 ns ---
XNR1P rop p1 vcm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR1P rop p1b vcm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR1N ron p1 vcm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR1N ron p1b vcm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1P rcp p1 vbcm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1P rcp p1b vbcm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1N rcn p1 vbcm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1N rcn p1b vbcm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR2P rop p2 outp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR2P rop p2b outp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR2N ron p2 outn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR2N ron p2b outn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2P rcp p2 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2P rcp p2b cmfb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2N rcn p2 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2N rcn p2b cmfb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- capacitors: 250 fF units (w = l = 11.03: 2 fF/um2 x 11.18^2), repeated, no m= ---
* Cs, P and N: 8 units = 2 pF a side; top plate (c0) on the top-plate node
XCSP1 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP3 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP5 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP6 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP7 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP8 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN1 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN3 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN5 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN6 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN7 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN8 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* Cint1: 16 units = 4 pF a side; top plate on the summing node, bottom plate on the output
XCIP1 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP6 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP7 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP8 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP9 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP10 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP11 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP12 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP13 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP14 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP15 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP16 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN8 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN9 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN10 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN11 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN12 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN13 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN14 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN15 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN16 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* CMFB Cc: 2 units = 0.5 pF a side, top plate on cmfb
XCCP1 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCP2 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN1 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN2 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* CMFB Cr: 0.25 pF a side in two halves (2 fF/um2 x 13.15 x 4.75 = 125 fF), top plate on
* the cmfb side; the layout stacks them P N N P (common centroid)
XCRP1 rcp rop sky130_fd_pr__cap_mim_m3_1 w=13.0 l=4.6
XCRP2 rcp rop sky130_fd_pr__cap_mim_m3_1 w=13.0 l=4.6
XCRN1 rcn ron sky130_fd_pr__cap_mim_m3_1 w=13.0 l=4.6
XCRN2 rcn ron sky130_fd_pr__cap_mim_m3_1 w=13.0 l=4.6
.ends fr_int1
