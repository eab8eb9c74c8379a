* fanrise: the whole modulator, top level

.subckt fanrise INP INN VCM VREFP VREFN IBIAS CLK EN CAL
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 QH QL VDD VSS
* bias: 1 uA in; sinks 1 uA from OTA1, OTA2 and the trim, 0.5 uA from the clock generator
XBIAS IBIAS vcmi ib1 ib2 ibt ibc VDD VSS fr_bias
* phases
XCLK CLK EN CAL ibc p1 p1b p1d p1db p1x p1xb p1c p1cb p2 p2b pc
+ pdac1 pdac1b pdac2 pdac2b rst rstb VDD VSS fr_clkgen
* first integrator: s1p is the P-side summing node (OTA1's inverting input)
XINT1 INP INN VCM vcmi tpp tpn s1p s1n v1p v1n cmfb1 vbcm1 p1 p1b p1d p1db p1x p1xb
+ p1c p1cb p2 p2b pdac2 pdac2b rst rstb VDD VSS fr_int1
XOTA1 s1n s1p v1p v1n cmfb1 foldp foldn vbcm1 ib1 VDD VSS fr_ota1
XTRIM foldp foldn TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ibt VDD VSS fr_trim
* feedback DAC: its top plates hang on int1's top-plate nodes (DR2)
XDAC QH QL pdac1 pdac1b pdac2 pdac2b p1 p1b VREFP VREFN VCM tpp tpn VDD VSS fr_dac
* second integrator
XINT2 v1p v1n VCM vcmi s2p s2n v2p v2n cmfb2 vbcm2 p1 p1b p1d p1db p2 p2b rst rstb
+ VDD VSS fr_int2
XOTA2 s2n s2p v2p v2n cmfb2 vbcm2 ib2 VDD VSS fr_ota2
* summations and comparators.  H: references swapped (refp = VREFN) so that
* shn - shp is proportional to u - 1/2; QH = 1 when u > +1/2.
XSUMH INP INN v1p v1n v2p v2n VREFN VREFP VCM shp shn p1 p1d p1db p2 VDD VSS fr_sum
XCMPH shn shp pc rstb QH qhb VDD VSS fr_cmp
* L: slp - sln is proportional to -(u + 1/2); QL = 1 when u < -1/2.
XSUML INP INN v1p v1n v2p v2n VREFP VREFN VCM slp sln p1 p1d p1db p2 VDD VSS fr_sum
XCMPL slp sln pc rstb QL qlb VDD VSS fr_cmp
* estimated wire loads of the long nets between blocks
Cw_v1p v1p VSS 20f
Cw_v1n v1n VSS 20f
Cw_v2p v2p VSS 15f
Cw_v2n v2n VSS 15f
Cw_vcmi vcmi VSS 20f
Cw_tpp tpp VSS 15f
Cw_tpn tpn VSS 15f
* wiring between the drawn cells, estimated from a placement: fr_ota1 (151.5 x 62.8 um)
* 1 um under fr_int1 (194.4 x 151.1 um), both on the axis, fr_trim under fr_ota1; routes
* down from fr_int1's metal3 lines (15 to 32 um above its lower edge) on metal4 at about
* 0.1 fF/um (0.4 um wide: 77 aF/um over the substrate by the kit's Magic extraction rules,
* more over the cells' lower metals), vias included
Cw_s1p s1p VSS 7f $ sump to OTA1's inn pad row (37 um below its top): about 65 um
Cw_s1n s1n VSS 3f $ sumn to OTA1's inp pad row (1 um below its top): about 25 um
Cw_cmfb1 cmfb1 VSS 15f $ cmfb line to OTA1's cmfb trunk at its right edge: about 150 um
Cw_vbcm1 vbcm1 VSS 10f $ vbcm line to OTA1's vbcm trunk at its left edge: about 95 um
Cw_foldp_r foldp VSS 2f $ OTA1's fold trunk (6 um above its lower edge) into fr_trim: about 15 um
Cw_foldn_r foldn VSS 2f $ as foldp
.ends fanrise
