* fr_ota2: second OTA of Fanrise, a PMOS-input folded cascode

.subckt fr_ota2 inp inn outp outn cmfb vbcm ibias VDD VSS

* --- PMOS reference and mirrors: unit pfet_01v8_lvt W = 10, L = 4 = 1 uA ---
XMPR ibias ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPT tail ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* --- input pair ---
XMP1 foldn inp tail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMP2 foldp inn tail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* --- folding sinks: unit nfet_01v8 W = 4, L = 16; 2 on vbcm, 2 on cmfb a side ---
XMNFP1 foldp vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFP2 foldp vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMP1 foldp cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMP2 foldp cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFN1 foldn vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFN2 foldn vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMN1 foldn cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMN2 foldn cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- NMOS cascodes (0.6 uA, weak inversion; L = 1.5 avoids the L = 1 bin's ss warning) ---
XMNCP outp vbnc foldp VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCN outn vbnc foldn VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- PMOS cascodes and top sources (0.6 uA) ---
XMPCP outp vbpc xp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPCN outn vbpc xn VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPSP xp ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPSN xn ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* --- vbcm: replica of one side at 1/4: one sink unit, gate on the top of a cascode
*     replica (density of the main cascode: 0.41 uA in W = 2.7 against 0.6 uA in W = 4),
*     fed by (1.03 + 0.60)/4 = 0.41 uA from an lvt PMOS W = 9.1, L = 8 (W/L 1.14 against
*     the unit's 2.5, trimmed in simulation for the Vsd of 1.16 V; L = 8 for matching). ---
XMPRR vbcm ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.1 l=8 nf=1 ad=2.639 as=2.639 pd=18.78 ps=18.78
XMNCR vbcm vbnc rf VSS sky130_fd_pr__nfet_01v8 w=2.7 l=1.5 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
XMNSR rf vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- vbnc: 0.18 uA into a stack of two nfet_01v8 W = 0.5, L = 20 (one L = 40 device in
*     effect, the lower one in triode): Vov = sqrt(2 x 0.18 uA / (280 uA/V2 x 0.0125))
*     = 0.32 V, vbnc ~ 0.53 + 0.32 = 0.85 V [0.92 V tt] ---
XMPB3 vbnc ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNB3 vbnc vbnc nb3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB3B nb3 vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- vbpc: a sink on vbcm (W = 2, L = 20: 0.15 uA) pulls a stack of two lvt PMOS W = 2
*     (L = 20 and 8, the lower one in triode; L = 28 in effect): Vov = sqrt(2 x 0.15 uA /
*     (80 uA/V2 x 0.071)) ~ 0.23 V, VDD - vbpc ~ 0.45 + 0.30 = 0.75 V [0.75 V]; top source
*     Vsd = 0.75 - 0.50 = 0.25 V ---
XMNB4 vbpc vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB4 vbpc vbpc pb4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB4B pb4 vbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- estimated wire loads ---
Cw_tail tail VSS 3f
Cw_foldp foldp VSS 3f
Cw_foldn foldn VSS 3f
Cw_outp outp VSS 5f
Cw_outn outn VSS 5f
Cw_xp xp VSS 2f
Cw_xn xn VSS 2f
Cw_cmfb cmfb VSS 3f
Cw_vbcm vbcm VSS 3f
Cw_vbnc vbnc VSS 3f
Cw_vbpc vbpc VSS 3f
Cw_rf rf VSS 2f
Cw_nb3 nb3 VSS 1f
Cw_pb4 pb4 VSS 1f
Cw_ibias ibias VSS 3f
.ends fr_ota2
