* fr_dac: Fanrise 3-level feedback DAC, Cdac = 2 pF a side

.subckt fr_dac_tgm a b g gb VDD VSS
* mid-rail T-gate (short, vcm): lvt NMOS L 0.5 is 3 to 11 kohm at 0.8 to 0.9 V (2 pF: 6 to
* 22 ns); the PMOS carries at the fast corners and above 1 V
XMN a g b VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP a gb b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fr_dac_tgm

* T-gate for the reference switches: the vrefp side settles through the PMOS
* (W 4: 13.5 / 4 = 3.4 kohm at 1.2 V, tau 7 ns), the vrefn side through the NMOS
* (lvt W 2 L 0.5: 1.3 kohm at 0.4 V); each switch serves either reference
* (qh / ql swap them), so both devices are kept in every one.
.subckt fr_dac_tgr a b g gb VDD VSS
XMN a g b VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP a gb b VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends fr_dac_tgr

* unit inverter
.subckt fr_dac_inv a y VDD VSS
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fr_dac_inv

* 2-input NAND (series NMOS doubled)
.subckt fr_dac_nand2 a b y VDD VSS
XMN1 y a n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 n1 b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fr_dac_nand2

* 3-input NAND (series NMOS 1.26)
.subckt fr_dac_nand3 a b c y VDD VSS
XMN1 y a n1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN2 n1 b n2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN3 n2 c VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP1 y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 y c VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fr_dac_nand3

* 2-input NOR (series PMOS 1.68)
.subckt fr_dac_nor2 a b y VDD VSS
XMN1 y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 n1 a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP2 y b n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends fr_dac_nor2

*---------------------------------------------------------------------------
.subckt fr_dac qh ql pdac1 pdac1b pdac2 pdac2b p1 p1b vrefp vrefn vcm tpp tpn VDD VSS

* ---- Cdac: 8 units of 250 fF a side, 2 x (11.03 + 0.15)^2 = 250 fF
XCDP1 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP2 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP3 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP4 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP5 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP6 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP7 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP8 tpp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN1 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN2 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN3 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN4 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN5 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN6 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN7 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN8 tpn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ---- decoder
XI1 qh qhb VDD VSS fr_dac_inv
XI2 ql qlb VDD VSS fr_dac_inv
XG1 qh qlb posn VDD VSS fr_dac_nand2
XG2 ql qhb negn VDD VSS fr_dac_nand2
* references in: enp = pdac2 & pos, enn = pdac2 & neg
XG3 pdac2b posn enp VDD VSS fr_dac_nor2
XG3B pdac2 qh qlb enpb VDD VSS fr_dac_nand3
XG4 pdac2b negn enn VDD VSS fr_dac_nor2
XG4B pdac2 ql qhb ennb VDD VSS fr_dac_nand3
* short off = pdac1 & (pos | neg)
XG5 posn negn nz VDD VSS fr_dac_nand2
XI5 nz nzb VDD VSS fr_dac_inv
XG6 pdac1b nzb shoff VDD VSS fr_dac_nor2
XG6B pdac1 nz shon VDD VSS fr_dac_nand2

* ---- switches
* p1: bottom plates to vcm (both sides alike, so their charge injection is common mode)
XSVP bp vcm p1 p1b VDD VSS fr_dac_tgm
XSVN bn vcm p1 p1b VDD VSS fr_dac_tgm
* P-N short: closed in p1, in p2 until pdac1, and all of p2 for y = 0
XSS bp bn shon shoff VDD VSS fr_dac_tgm
* y = +1: bp to vrefp, bn to vrefn
XSPP bp vrefp enp enpb VDD VSS fr_dac_tgr
XSNN bn vrefn enp enpb VDD VSS fr_dac_tgr
* y = -1: bp to vrefn, bn to vrefp
XSPN bp vrefn enn ennb VDD VSS fr_dac_tgr
XSNP bn vrefp enn ennb VDD VSS fr_dac_tgr

* estimated wire loads, taken from the drawn int1 array's units of the same size (its
* extracted Cs nets): each 250 fF unit carries 11.7 fF of plate-to-plate wiring (metal4 over
* the metal3 plate), which keeps Cdac/Cs as drawn; bottom-plate bus 80 fF, top plates 43 fF
Cw_tpbp tpp bp 93f
Cw_tnbn tpn bn 93f
Cw_tpp tpp VSS 43f
Cw_tpn tpn VSS 43f
Cw_bp bp VSS 80f
Cw_bn bn VSS 80f
Cw_enp enp VSS 2f
Cw_enpb enpb VSS 2f
Cw_enn enn VSS 2f
Cw_ennb ennb VSS 2f
Cw_shon shon VSS 2f
Cw_shoff shoff VSS 2f
.ends fr_dac
