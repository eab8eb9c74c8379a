* fr_ota1: first OTA of Fanrise.  PMOS-input (pfet_01v8_lvt) folded cascode, fully
* differential, no CMFB of its own (int1's switched-capacitor CMFB drives cmfb).
*
* Ports: inp inn    inputs, common mode at vcmi (0.43 to 0.50 V)
*        outp outn  outputs, 0.8 V +- 0.25 V a side; outp - outn = A (inp - inn)
*        cmfb       gates of the CMFB half of the folding sinks: cmfb up pulls the output
*                   common mode down
*        foldp foldn  fold nodes: foldp is under outp (drain of the inn device), foldn under
*                   outn (drain of the inp device).  Current injected into foldp raises outp:
*                   I into foldp acts as +I/gm1 at (inp - inn) (gm1 = 94 uS tt).  The trim's
*                   mid-code common-mode current, 0.38 uA a side, is part of the nominal
*                   operating point (see the replica); the folding sinks carry 7.4 uA a side
*                   against 2.4 uA in each cascode, so the trim's +-0.76 uA never starves them.
*        vbcm       replica level: with cmfb = vbcm the output common mode is nominal.  The
*                   SC CMFB refreshes its capacitors between (vcm, vbcm) and (out, cmfb), so
*                   the output common mode settles to vcm + (V*(cmfb) - vbcm); the bench
*                   prints V*(cmfb) - vbcm as cm_offset_mv: -3.4 to +3.6 mV over the corners,
*                   sigma 3.3 mV under mismatch (tt, 5 seeds).
*        ibias      1 uA sunk by fr_bias (ib1) from the PMOS diode here
*        VDD VSS
*
* Small-signal gain from cmfb to the output common mode (benches/ota1_ac.sp, cm_gain_db):
* Acm = d(Vocm)/d(cmfb) = -gm_cm x Rout_cm, gm_cm = 7 x 7.2 uS = 50 uS a side,
* |Acm| = 72.8 to 75.2 dB over the four corners at 0.1 Hz (-5400 at tt); inverting.
* The cmfb node carries the gates of the 14 CMFB units, about 5 pF (cgg ~ 0.36 pF a unit):
* with Cc = 0.5 pF a side the continuous-time CM loop sees cmfb = 2 Cc/(2 Cc + 5 pF) = 1/6
* of the output CM swing.  Measured by double injection at cmfb (benches/ota1_ac.sp, copies
* 3 and 4): loop gain 34 to 43 dB, unity gain near 0.7 MHz, PM 84 deg or more at every
* corner.  vbcm carries 15 units, about 5.4 pF.
*
* Currents (tt, 15.9 uA from VDD): reference 1.02 (to fr_bias), tail 9.26, two output
* branches 2 x 2.38, replica 0.53, vbnc 0.18, vbpc 0.20.
* Figures (benches/ota1_ac.sp, schematic, four corners): DC gain 69.7 dB (ss, 85 C) to
* 71.3 dB; PM 65.2 deg (p2 before pdac2, ff, -20 C, extracted) or more; input noise 0.5 to 500 Hz 3.9 uVrms
* (benches/noise.py); input offset sigma 1.6 mV under mismatch (tt, 5 seeds).
*
* Hand calculations (then the kit's figures at tt in brackets):
* - Input pair: gm1 ~ 100 uS wanted for settling and the trim step.  lvt PMOS in weak
*   inversion gives gm/Id ~ 1/(n Ut) = 1/(1.6 x 26 mV) = 24 /V at best; 4.6 uA a side at
*   gm/Id ~ 20 gives 94 uS [93.8 uS, Vsg 0.50 V].  Flicker: about 200 um2 a device by the
*   kit's card; W = 280, L = 0.7 (196 um2) gives 1.63 uVrms (0.5 to 500 Hz) a device,
*   2.3 uVrms for the pair.  L = 0.7 rather than 2: same flicker for the area, 16 % more
*   gm, at the cost of about 4 dB of DC gain (ro of the pair loads the fold node).
* - Tail: 9 units of the reference (9.26 uA).  Headroom at ss, -20 C, 1.62 V: tail node at
*   vcmi + Vsg = 0.50 + 0.61 = 1.12 V, Vsd = 0.50 V against Vdsat 0.11 V: 0.40 V into
*   saturation (at least 0.15 V asked).
* - Folding sinks: per side 4.6 (pair) + 2.4 (cascode) + 0.38 (trim) = 7.4 uA in 14 units
*   of nfet_01v8 W = 4, L = 16 (0.53 uA, Vov ~ 0.13 V, Vdsat 0.13 V): 7 on vbcm, 7 on cmfb.
*   Flicker: a sink's current noise goes as I/L^2 at fixed Vov, so L sets it; at L = 16 the
*   28 units add 2.9 uVrms at the input (total 3.9 with the pair; budget 6).  Their drain
*   capacitance (cdd ~ 7 to 20 fF a unit, rising as Vds nears Vdsat) is the fold node's
*   largest load, which is why the fold is set as high as the cascode allows (next item)
*   and L stops at 16 (L = 12 gave 2 to 4 deg more PM but 5.0 to 5.2 uVrms).
* - Fold node: vbnc - Vgs(cascode) = 0.32 V tt (0.30 ss cold, 0.39 ss hot, 0.26 ff cold).
*   Sinks need Vdsat + 50 mV = 0.18 V; the NMOS cascode at the lowest output (0.55 V)
*   needs fold <= 0.55 - 0.085 - 0.05 = 0.41 V at ss, 85 C.
* - NMOS cascodes: W = 8, L = 1.2 at 2.4 uA, weak inversion, gm 50 uS; fold pole
*   gm/C = 50 uS / (2 pi x ~0.3 pF) ~ 27 MHz against a p1 unity-gain frequency of 7 to
*   9 MHz (exact loop gain; the bench's L/C break reads 7.4 to 10.7).  L = 1.2, not 1.0:
*   the L = 1 bin warns of a negative Eta0 at ss.
* - PMOS top sources: 2.4 units each (W = 24, L = 4, Vdsat 0.13 V), Vsd 0.26 V tt, 0.22 V
*   ss cold; PMOS cascodes lvt W = 16, L = 1, gm 37 uS.  At the highest output (1.05 V,
*   ss, 1.62 V) the source has 0.11 V and the cascode 0.21 V into saturation.
* - Gain: A = gm1 x (Rout,n || Rout,p).  Rout,n = (gm ro)_nc x (ro_sinks || ro_pair)
*   = 157 x (33 Mohm / 14 || 0.31 Mohm) = 157 x 0.27 Mohm = 43 Mohm; Rout,p = (gm ro)_pc
*   x ro_top = 60 x 1.8 Mohm = 110 Mohm; together 31 Mohm, A = 94 uS x 31 Mohm = 69 dB
*   [71 dB tt, 69.7 dB ss hot].  The short pair's ro sets Rout,n.
* - Unity-gain frequency p1: gm1/(2 pi C) with C = 1.0 pF load + 0.5 pF Cc + Cint1 in series
*   with the summing node (gate ~0.4 pF) ~ 1.9 pF: 94 uS / (2 pi 1.9 pF) ~ 8 MHz; PM
*   90 - atan(8/27) - (PMOS cascode node, ~ 100 MHz) ~ 69 deg [79 deg tt, exact loop gain;
*   75.9 deg by the bench's L/C break].
*
* Junction areas: nf fingers, drains inside: ad = ceil(nf/2) (W/nf) 0.29,
* as = (floor(nf/2) + 1) (W/nf) 0.29, pd and ps likewise 2 (W/nf + 0.29) per region;
* the PMOS cascodes and top sources (nf = 2) have their drains outside, as drawn.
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
