* two-level netlist for the MOSFET counter
.subckt inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP y a vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.84 l=0.15
.ends inv
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv $ second stage
C1 y vss 1f
XC y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends buf
.subckt top a y vdd vss
XB1 a m vdd vss buf
XI m y vdd vss inv
M1 y a vss vss nmos_plain w=1u l=1u
.ends top
