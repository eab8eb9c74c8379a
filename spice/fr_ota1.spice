* fr_ota1: first OTA of Fanrise, a PMOS-input folded cascode

.subckt fr_ota1 inp inn outp outn cmfb foldp foldn vbcm ibias VDD VSS

* --- PMOS reference and mirrors: unit pfet_01v8_lvt W = 10, L = 4 = 1 uA (Vsg 0.58 V tt,
*     0.74 V ss cold: ibias sits 0.6 to 0.75 V below VDD); nf for the multiples (the lvt
*     PMOS gives the same current per 10 um finger at nf = 1 and nf = 2) ---
XMPR ibias ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPT tail ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9

* --- input pair: W = 280 L = 0.7, 8 fingers of 35 ---
XMP1 foldn inp tail VDD sky130_fd_pr__pfet_01v8_lvt w=280 l=0.7 nf=8 ad=40.6 as=50.75 pd=282.32 ps=352.9
XMP2 foldp inn tail VDD sky130_fd_pr__pfet_01v8_lvt w=280 l=0.7 nf=8 ad=40.6 as=50.75 pd=282.32 ps=352.9

* --- folding sinks, foldp side: 7 units on vbcm (fixed half), 7 on cmfb (CMFB half) ---
XMNFP1 foldp vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFP2 foldp vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFP3 foldp vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFP4 foldp vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFP5 foldp vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFP6 foldp vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFP7 foldp vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMP1 foldp cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMP2 foldp cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMP3 foldp cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMP4 foldp cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMP5 foldp cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMP6 foldp cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMP7 foldp cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- folding sinks, foldn side ---
XMNFN1 foldn vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFN2 foldn vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFN3 foldn vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFN4 foldn vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFN5 foldn vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFN6 foldn vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFN7 foldn vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMN1 foldn cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMN2 foldn cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMN3 foldn cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMN4 foldn cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMN5 foldn cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMN6 foldn cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMN7 foldn cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- NMOS cascodes (2.4 uA, weak inversion) ---
XMNCP outp vbnc foldp VSS sky130_fd_pr__nfet_01v8 w=8 l=1.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNCN outn vbnc foldn VSS sky130_fd_pr__nfet_01v8 w=8 l=1.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- PMOS cascodes and top sources (2.4 units = 2.4 uA) ---
* (drains on the two outer strips, sources on the middle one, as drawn)
XMPCP outp vbpc xp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58
XMPCN outn vbpc xn VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58
XMPSP xp ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=6.96 as=3.48 pd=49.16 ps=24.58
XMPSN xn ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=6.96 as=3.48 pd=49.16 ps=24.58

* --- vbcm: replica of one side at 1/14: one sink unit with its gate on the top of a
*     cascode replica (wide-swing connection), fed by a PMOS carrying (4.6 + 2.4 + 0.38)/14
*     = 0.53 uA.  The replica's fold node rf sits at the real fold's voltage, so at
*     cmfb = vbcm each sink unit carries what the side needs.  W = 4.74 (not 5.3) nulls the
*     Vds difference between the replica PMOS (Vsd 1.1 V) and the tail / top sources
*     (0.85 / 0.26 V) at tt; over the corners cm_offset stays within +-4 mV. ---
XMPRR vbcm ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.74 l=4 nf=1 ad=1.375 as=1.375 pd=10.06 ps=10.06
XMNCR vbcm vbnc rf VSS sky130_fd_pr__nfet_01v8 w=1.7 l=1.2 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNSR rf vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- vbnc: 0.18 uA (lvt W = 10, L = 20) into a stack of three nfet_01v8 W = 0.5 (L = 20,
*     20, 12; one long device in effect, L = 52: the two lower ones are in triode by
*     design).  Hand calculation: W/L ~ 0.01, Vov = sqrt(2 I / (k' W/L)) = sqrt(2 x 0.18 uA
*     / (280 uA/V2 x 0.0096)) ~ 0.37 V, vbnc = Vth + Vov ~ 0.53 + 0.37 = 0.90 V [0.98 V
*     tt: body effect of the upper devices, mobility reduction]; fold = vbnc - Vgs(cascode)
*     = 0.98 - 0.66 = 0.32 V [0.32 V].  W = 0.42 at L = 20
*     fails the kit's ss parameter check (Pclm < 0), hence W = 0.5. ---
XMPB3 vbnc ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNB3 vbnc vbnc nb3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB3B nb3 vbnc nb3c VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB3C nb3c vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- vbpc: a sink on vbcm (W = 2, L = 20: 0.2 uA) pulls a stack of two lvt PMOS W = 2
*     (L = 20 and 8, the lower one in triode).  Hand calculation: k'p ~ 80 uA/V2, W/L = 1/14,
*     Vov = sqrt(2 x 0.2 / (80 x 0.071)) ~ 0.27 V; VDD - vbpc = 0.45 + 0.36 ~ 0.81 V [0.81 V
*     tt]; top source Vsd = 0.81 - Vsg(cascode) 0.55 = 0.26 V [0.26 V]. ---
XMNB4 vbpc vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB4 vbpc vbpc pb4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB4B pb4 vbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- output load (compensation): one cap_mim_m3_1 unit a side, top plate on the output.
*     Between p2's start and pdac2 the bottom plates of Cs and Cdac float: the feedback
*     factor nears 1 (0.93 to 0.96) with only the CMFB capacitors on the outputs, about
*     1.35 pF a side, and the unity-gain frequency rises to 15.6 MHz at ff, -20 C against
*     a fold pole near 27 MHz (PM 60.4 deg).  Hand calculation: PM 66 deg asks
*     atan(fu / 27 MHz) <= 24 deg, fu <= 12 MHz, so C x 15.6 / 12 = 1.35 x 1.3 = 1.75 pF:
*     +0.4 pF; a 0.25 pF trial gave 65.8 deg, the drawn unit 65.2 (ota1_ac, ff_cold,
*     extracted). Its bottom plate (metal3) is on VSS, so its parasitic loads no signal.
*     p1 and p2 slow by 15 % (unity gain 9.1 and 2.8 MHz), far inside their phases. ---
XCOP outp VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCON outn VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.ends fr_ota1
