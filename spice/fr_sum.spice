* fr_sum: passive charge-sharing summation in front of one comparator

.subckt fr_sum xp xn v1p v1n v2p v2n refp refn vcm outp outn
+ p1 p1d p1db p2 VDD VSS
* --- top-plate reset, p1: lvt NMOS alone at 0.8 V ---
XNTP outp p1 vcm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTN outn p1 vcm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- bottom-plate sampling, p1d ---
XNSXP xp p1d bxp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSXP xp p1db bxp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSXN xn p1d bxn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSXN xn p1db bxn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS1P v1p p1d b1p VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS1P v1p p1db b1p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1N v1n p1d b1n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS1N v1n p1db b1n VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2P v2p p1d b2p VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS2P v2p p1db b2p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2N v2n p1d b2n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS2N v2n p1db b2n VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNSTP refp p1d btp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSTP refp p1db btp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSTN refn p1d btn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSTN refn p1db btn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- sharing, p2: every bottom plate to vcm through an lvt NMOS ---
XNHXP bxp p2 vcm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNHXN bxn p2 vcm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNH1P b1p p2 vcm VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNH1N b1n p2 vcm VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNH2P b2p p2 vcm VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNH2N b2n p2 vcm VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNHTP btp p2 vcm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNHTN btn p2 vcm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- capacitors, top plate on out ---
XCXP1 outp bxp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCXP2 outp bxp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCXN1 outn bxn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCXN2 outn bxn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1P1 outp b1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1P2 outp b1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1P3 outp b1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1P4 outp b1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1P5 outp b1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1P6 outp b1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1P7 outp b1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1P8 outp b1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1N1 outn b1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1N2 outn b1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1N3 outn b1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1N4 outn b1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1N5 outn b1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1N6 outn b1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1N7 outn b1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1N8 outn b1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P1 outp b2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P2 outp b2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P3 outp b2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P4 outp b2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P5 outp b2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P6 outp b2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P7 outp b2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P8 outp b2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N1 outn b2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N2 outn b2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N3 outn b2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N4 outn b2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N5 outn b2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N6 outn b2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N7 outn b2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N8 outn b2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCTP1 outp btp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCTN1 outn btn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* --- estimated wire loads ---
Cw_outp outp VSS 10f
Cw_outn outn VSS 10f
Cw_b1p b1p VSS 3f
Cw_b1n b1n VSS 3f
Cw_b2p b2p VSS 3f
Cw_b2n b2n VSS 3f
.ends fr_sum
