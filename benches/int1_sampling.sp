int1 sampling linearity at full scale and at a tenth of it (review case R2.1)
* One fr_int1 with fr_ota1 takes four samples, one a cycle: +xs, -xs, +xl, -xl.
* Each cycle opens with a reset while the input sits at the opposite level, then the
* input steps, so the T-gates carry the whole step of 2x into Cs.
.param xl = 0.4
.param xs = 0.04

VDD vdd 0 {vdd}
VCMS vcms 0 {vcm}
RVCM vcms vcm 100

* bias and trim at mid-code, as in the modulator
IIB vdd ib {ibias}
XB ib vcmi ib1 ib2 ibt ibc vdd 0 fr_bias
XD2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDC ibc ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT foldp foldn vdd 0 0 0 0 0 0 ibt vdd 0 fr_trim

* phases, period 9.38 us: p1 and reset, then a 3.87 us sample from the input step
VP1 p1 0 pulse({vdd} 0 5.47u 2n 2n 3.906u 9.38u)
VP1B p1b 0 pulse(0 {vdd} 5.47u 2n 2n 3.906u 9.38u)
VP1D p1d 0 pulse({vdd} 0 5.48u 2n 2n 3.896u 9.38u)
VP1DB p1db 0 pulse(0 {vdd} 5.48u 2n 2n 3.896u 9.38u)
VP2 p2 0 pulse(0 {vdd} 5.49u 2n 2n 3.868u 9.38u)
VP2B p2b 0 pulse({vdd} 0 5.49u 2n 2n 3.868u 9.38u)
VPD2 pdac2 0 pulse(0 {vdd} 5.79u 2n 2n 3.568u 9.38u)
VPD2B pdac2b 0 pulse({vdd} 0 5.79u 2n 2n 3.568u 9.38u)
VRST rst 0 pulse({vdd} 0 1.5u 2n 2n 7.876u 9.38u)
VRSTB rstb 0 pulse(0 {vdd} 1.5u 2n 2n 7.876u 9.38u)
VP1C p1c 0 0
VP1CB p1cb 0 {vdd}

* input through 10 kohm a pin; each level moves to the next cycle's start level in p2
VIP ip 0 pwl(0 {vcm-xs/2} 1.6u {vcm-xs/2} 1.602u {vcm+xs/2} 10.98u {vcm+xs/2}
+ 10.982u {vcm-xs/2} 16.38u {vcm-xs/2} 16.382u {vcm-xl/2} 20.36u {vcm-xl/2}
+ 20.362u {vcm+xl/2} 29.74u {vcm+xl/2} 29.742u {vcm-xl/2})
VIN in 0 pwl(0 {vcm+xs/2} 1.6u {vcm+xs/2} 1.602u {vcm-xs/2} 10.98u {vcm-xs/2}
+ 10.982u {vcm+xs/2} 16.38u {vcm+xs/2} 16.382u {vcm+xl/2} 20.36u {vcm+xl/2}
+ 20.362u {vcm-xl/2} 29.74u {vcm-xl/2} 29.742u {vcm+xl/2})
RIP ip inp 10k
RIN in inn 10k

XINT inp inn vcm vcmi tpp tpn sump sumn outp outn cmfb vbcm p1 p1b p1d p1db p1d p1db
+ p1c p1cb p2 p2b pdac2 pdac2b rst rstb vdd 0 fr_int1
XOTA sumn sump outp outn cmfb foldp foldn vbcm ib1 vdd 0 fr_ota1

* DAC capacitors at zero, 8 units a side
XCDP1 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP2 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP3 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP4 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP5 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP6 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP7 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP8 tpp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN1 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN2 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN3 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN4 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN5 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN6 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN7 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN8 tpn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* int2's and the summations' sampling load, 4 units a side
XCLP1 outp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLP2 outp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLP3 outp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLP4 outp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN1 outn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN2 outn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN3 outn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCLN4 outn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.save v(outp) v(outn) v(inp) v(inn) v(xint.bp) v(xint.bn) v(vcmi) i(VIP)
.options method=gear reltol=1e-4
.tran 5n 37.5u 0 20n
.control
run
let v1 = v(outp) - v(outn)
let vb = v(xint.bp) - v(xint.bn)
let vi = v(inp) - v(inn)

* read each step from the end of p1 to the end of p2
meas tran s0 find v1 at=5.45u
meas tran e0 find v1 at=9.34u
meas tran s1 find v1 at=14.83u
meas tran e1 find v1 at=18.72u
meas tran s2 find v1 at=24.21u
meas tran m2 find v1 at=26.6u
meas tran e2 find v1 at=28.10u
meas tran s3 find v1 at=33.59u
meas tran e3 find v1 at=37.48u
meas tran x0 find vi at=5.45u
meas tran x1 find vi at=14.83u
meas tran x2 find vi at=24.21u
meas tran x3 find vi at=33.59u
meas tran vb2 find vb at=24.21u
meas tran vcmi_v find v(vcmi) at=24.21u

* odd and even terms against the nominal step a1 x, a1 = Cs/Cint1 = 0.5
let a1 = 0.5
let d_sp = e0 - s0
let d_sn = e1 - s1
let d_lp = e2 - s2
let d_ln = e3 - s3
let gain_small = (d_sp - d_sn) / (a1 * (x0 - x1))
let gain_large = (d_lp - d_ln) / (a1 * (x2 - x3))
let odd_ppm = (gain_large / gain_small - 1) * 1e6
let even_ppm = ((d_lp + d_ln) - (d_sp + d_sn)) / (a1 * x2) * 1e6
let settle_ppm = (e2 - m2) / (a1 * x2) * 1e6
let track_ppm = (vb2 - x2) / x2 * 1e6
let step_pos_mv = d_lp * 1e3
let step_neg_mv = d_ln * 1e3
let vcmi_mv = vcmi_v * 1e3
echo "step_pos_mv = $&step_pos_mv"
echo "step_neg_mv = $&step_neg_mv"
echo "gain_small = $&gain_small"
echo "gain_large = $&gain_large"
echo "odd_ppm = $&odd_ppm"
echo "even_ppm = $&even_ppm"
echo "settle_ppm = $&settle_ppm"
echo "track_ppm = $&track_ppm"
echo "vcmi_mv = $&vcmi_mv"
.endc
.end
