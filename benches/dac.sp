* fr_dac bench: the 3-level DAC driven by fr_clkgen, levels, settling, break-before-make
* Hazard: qh / ql switch 140 ns after each CLK fall; at 240 ns pdac1 of the fast
* crossings came first.

.param tper = 7.8125u
.param tq0 = {4.40625u + 140n}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrp 100
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrn 100
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcmr 100
Vsum vsum_s 0 0.45
Rsum vsum_s vsum 100

* ---- clock generator with its bench loads
Vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n {tper/2-1n} {tper})
Rclk clks clk 1k
Ven ens 0 pwl(0 0 2u 0 2.001u {vdd})
Ren ens en 1k
Rcal cal 0 1k
Iib ib 0 {ibias/2}
Cib ib 0 50f
XCG clk en cal ib p1 p1b p1d p1db p1x p1xb p1c p1cb p2 p2b
+ pc pdac1 pdac1b pdac2 pdac2b rst rstb vdd vss fr_clkgen
CLp1x p1x 0 0.4p
CLp1xb p1xb 0 0.4p
CLp1c p1c 0 0.4p
CLp1cb p1cb 0 0.4p
CLp1 p1 0 0.3p
CLp1b p1b 0 0.3p
CLp1d p1d 0 0.3p
CLp1db p1db 0 0.3p
CLp2 p2 0 0.4p
CLp2b p2b 0 0.4p
CLpc pc 0 0.05p
CLpd1 pdac1 0 0.15p
CLpd1b pdac1b 0 0.15p
CLpd2 pdac2 0 0.15p
CLpd2b pdac2b 0 0.15p
CLrst rst 0 0.1p
CLrstb rstb 0 0.1p

* ---- y sequence (qh = 1: +1, ql = 1: -1)
Vqh qhs 0 pwl(0 0 {tq0} 0 {tq0+1n} {vdd} {tq0+2*tper} {vdd} {tq0+2*tper+1n} 0
+ {tq0+6*tper} 0 {tq0+6*tper+1n} {vdd})
Rqh qhs qh 1k
Vql qls 0 pwl(0 0 {tq0+4*tper} 0 {tq0+4*tper+1n} {vdd} {tq0+6*tper} {vdd} {tq0+6*tper+1n} 0)
Rql qls ql 1k

* ---- the DAC
XDUT qh ql pdac1 pdac1b pdac2 pdac2b p1 p1b vrp vrn vcmr tpp tpn vdd vss fr_dac

* ---- int1 stand-in on the top plates: Cs (8 units a side) and the p1 / p2 switches
XCSP1 tpp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2 tpp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP3 tpp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4 tpp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP5 tpp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP6 tpp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP7 tpp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP8 tpp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN1 tpn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2 tpn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN3 tpn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4 tpn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN5 tpn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN6 tpn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN7 tpn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN8 tpn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XT1PN tpp p1 vsum 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1PP tpp p1b vsum vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2PN tpp p2 mp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2PP tpp p2b mp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1NN tpn p1 vsum 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1NP tpn p1b vsum vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2NN tpn p2 mn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2NP tpn p2b mn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 paths sensed: the charge each side sends to the summing node stand-in
Vmp mp vsum 0
Vmn mn vsum 0

.save v(vdd) v(vrp_s) v(vrn_s) v(vcm_s) v(xdut.bp) v(xdut.bn) v(tpp) v(tpn) v(p2) v(pdac1) v(pdac2)
+ v(xdut.shon) v(xdut.shoff) v(xdut.enp) v(xdut.enpb) v(xdut.enn) v(xdut.ennb) i(Vrp) i(Vrn) i(Vmp) i(Vmn)
.tran 0.1n 55.4u 0 1n

.control
set noaskquit
run
let vdd_v = v(vdd)[0]
let vcm_v = v(vcm_s)[0]
let vfs = v(vrp_s)[0] - v(vrn_s)[0]
let thr = 0.3
let vh = vdd_v/2
let thrp = vdd_v - 0.3
let vd = v(xdut.bp) - v(xdut.bn)
let td = v(tpp) - v(tpn)
* settled levels 2 ns before the CLK rise that ends p2 (p2 falls about 1 to 3 ns after it)
meas tran lv_p1 find vd at=16.123u
meas tran lv_z2 find vd at=23.9355u
meas tran lv_z3 find vd at=31.748u
meas tran lv_n5 find vd at=47.373u
meas tran lv_p6 find vd at=55.1855u
meas tran tp_p1 find td at=16.123u
meas tran tp_z2 find td at=23.9355u
meas tran tp_n5 find td at=47.373u
* p1 state: bottom plates at vcm before the p2 of cycle 2 (after a +1) and 6 (after a -1)
meas tran b_p1_2 find v(xdut.bp) at=20.0u
meas tran n_p1_2 find v(xdut.bn) at=20.0u
meas tran b_p1_6 find v(xdut.bp) at=51.2u
meas tran n_p1_6 find v(xdut.bn) at=51.2u
* break-before-make, cycles 1 (+1), 5 (-1), 6 (+1 after -1); p2 starts at 4.40625 + k T
* short stops conducting: the later of shon below 0.3 V and shoff above VDD - 0.3 V
* a reference starts conducting: the earlier of en above 0.3 V and enb below VDD - 0.3 V
meas tran o1a when v(xdut.shon)=$&thr fall=1 td=12.2u
meas tran o1b when v(xdut.shoff)=$&thrp rise=1 td=12.2u
meas tran r1a when v(xdut.enp)=$&thr rise=1 td=12.2u
meas tran r1b when v(xdut.enpb)=$&thrp fall=1 td=12.2u
meas tran f1a when v(xdut.enp)=$&thr fall=1 td=16.0u
meas tran f1b when v(xdut.enpb)=$&thrp rise=1 td=16.0u
meas tran c1a when v(xdut.shon)=$&thr rise=1 td=16.0u
meas tran c1b when v(xdut.shoff)=$&thrp fall=1 td=16.0u
meas tran o5a when v(xdut.shon)=$&thr fall=1 td=43.4u
meas tran o5b when v(xdut.shoff)=$&thrp rise=1 td=43.4u
meas tran r5a when v(xdut.enn)=$&thr rise=1 td=43.4u
meas tran r5b when v(xdut.ennb)=$&thrp fall=1 td=43.4u
meas tran f5a when v(xdut.enn)=$&thr fall=1 td=47.2u
meas tran f5b when v(xdut.ennb)=$&thrp rise=1 td=47.2u
meas tran c5a when v(xdut.shon)=$&thr rise=1 td=47.2u
meas tran c5b when v(xdut.shoff)=$&thrp fall=1 td=47.2u
meas tran o6a when v(xdut.shon)=$&thr fall=1 td=51.2u
meas tran o6b when v(xdut.shoff)=$&thrp rise=1 td=51.2u
meas tran r6a when v(xdut.enp)=$&thr rise=1 td=51.2u
meas tran r6b when v(xdut.enpb)=$&thrp fall=1 td=51.2u
* references must stay off in the zero cycles 2 and 3, and every reference
* switch other than the selected one must stay off in cycles 1 and 5
meas tran gz1 max v(xdut.enp) from=20.0u to=35.6u
meas tran gz2 max v(xdut.enn) from=20.0u to=35.6u
meas tran gz3 min v(xdut.enpb) from=20.0u to=35.6u
meas tran gz4 min v(xdut.ennb) from=20.0u to=35.6u
meas tran gz5 max v(xdut.enn) from=8.4u to=35.6u
meas tran gz6 max v(xdut.enp) from=36.0u to=51.0u
meas tran gz7 max v(xdut.shoff) from=20.0u to=35.6u
meas tran gz8 min v(xdut.shon) from=20.0u to=35.6u
* settling: from pdac2's rise to the bottom-plate differential within 0.1 % of full scale
let vs_hi = 0.999*vfs
let vs_lo = -0.999*vfs
meas tran pd2r1 when v(pdac2)=$&vh rise=1 td=12.2u
meas tran st1 when vd=$&vs_hi rise=1 td=12.2u
meas tran pd2r5 when v(pdac2)=$&vh rise=1 td=43.4u
meas tran st5 when vd=$&vs_lo fall=1 td=43.4u
meas tran pd2r6 when v(pdac2)=$&vh rise=1 td=51.2u
meas tran st6 when vd=$&vs_hi rise=1 td=51.2u
* differential charge into the summing node stand-in through the p2 switches,
* from p2's start to 30 ns after its end (cycle 1: +1, 2: 0 after +1, 5: -1)
* running integrals, read at the window's ends: `meas integ` read the +1 and -1 charges
* 0.25 % apart at ff_hot_lv where the running integral of the same run reads them equal
let iq = i(Vmp) - i(Vmn)
let cq = integ(iq)
let crp = integ(i(Vrp))
let crn = integ(i(Vrn))
meas tran qs1a find cq at=12.21875u
meas tran qs1b find cq at=16.155u
meas tran qs2a find cq at=20.03125u
meas tran qs2b find cq at=23.9675u
meas tran qs5a find cq at=43.46875u
meas tran qs5b find cq at=47.405u
let qs1 = qs1b - qs1a
let qs2 = qs2b - qs2a
let qs5 = qs5b - qs5a
* reference charge per cycle (one clock period from a CLK fall): cycles 1, 5, 6
meas tran rp1a find crp at=12.21875u
meas tran rp1b find crp at=20.03125u
meas tran rn1a find crn at=12.21875u
meas tran rn1b find crn at=20.03125u
meas tran rp5a find crp at=43.46875u
meas tran rn5a find crn at=43.46875u
meas tran rp5b find crp at=51.28125u
meas tran rn5b find crn at=51.28125u
meas tran rp6b find crp at=55.4u
meas tran rn6b find crn at=55.4u
let qp1 = rp1b - rp1a
let qn1 = rn1b - rn1a
let qp5 = rp5b - rp5a
let qn5 = rn5b - rn5a
* cycle 6's window starts where cycle 5's ends
let qp6 = rp6b - rp5b
let qn6 = rn6b - rn5b

let v_pos = lv_p1*1e3
let v_zero = lv_z2*1e3
let v_zero2 = lv_z3*1e3
let v_neg = lv_n5*1e3
let v_pos2 = lv_p6*1e3
echo "v_pos_mv = $&v_pos"
echo "v_zero_mv = $&v_zero"
echo "v_zero_after0_mv = $&v_zero2"
echo "v_neg_mv = $&v_neg"
echo "v_pos_after_neg_mv = $&v_pos2"
let stv = vector(3)
let stv[0] = st1 - pd2r1
let stv[1] = st5 - pd2r5
let stv[2] = st6 - pd2r6
let stm = vecmax(stv)*1e9
echo "settle_0p1pct_ns = $&stm"
* settling error at the end of p2: worst departure from +-(vrefp - vrefn) and 0, in uV
let se = vector(5)
let se[0] = abs(lv_p1 - vfs)
let se[1] = abs(lv_z2)
let se[2] = abs(lv_z3)
let se[3] = abs(lv_n5 + vfs)
let se[4] = abs(lv_p6 - vfs)
let settle = vecmax(se)*1e6
echo "settle_err_uv = $&settle"
let tpe = vector(3)
let tpe[0] = abs(tp_p1)
let tpe[1] = abs(tp_z2)
let tpe[2] = abs(tp_n5)
let tpm = vecmax(tpe)*1e6
echo "top_diff_end_p2_uv = $&tpm"
let pe = vector(4)
let pe[0] = abs(b_p1_2 - vcm_v)
let pe[1] = abs(n_p1_2 - vcm_v)
let pe[2] = abs(b_p1_6 - vcm_v)
let pe[3] = abs(n_p1_6 - vcm_v)
let pem = vecmax(pe)*1e6
echo "p1_vcm_err_uv = $&pem"
* break-before-make margins (ns, positive is good) and overlap
* min(a,b) = (a + b - |a - b|)/2, max(a,b) = (a + b + |a - b|)/2
let ro1 = (r1a + r1b - abs(r1a - r1b))/2
let so1 = (o1a + o1b + abs(o1a - o1b))/2
let rf1 = (f1a + f1b + abs(f1a - f1b))/2
let sc1 = (c1a + c1b - abs(c1a - c1b))/2
let ro5 = (r5a + r5b - abs(r5a - r5b))/2
let so5 = (o5a + o5b + abs(o5a - o5b))/2
let rf5 = (f5a + f5b + abs(f5a - f5b))/2
let sc5 = (c5a + c5b - abs(c5a - c5b))/2
let ro6 = (r6a + r6b - abs(r6a - r6b))/2
let so6 = (o6a + o6b + abs(o6a - o6b))/2
let m = vector(5)
let m[0] = (ro1 - so1)*1e9
let m[1] = (sc1 - rf1)*1e9
let m[2] = (ro5 - so5)*1e9
let m[3] = (sc5 - rf5)*1e9
let m[4] = (ro6 - so6)*1e9
let bbm_open = m[0]
if m[2] < bbm_open
  let bbm_open = m[2]
end
if m[4] < bbm_open
  let bbm_open = m[4]
end
let bbm_close = m[1]
if m[3] < bbm_close
  let bbm_close = m[3]
end
echo "bbm_open_ns = $&bbm_open"
echo "bbm_close_ns = $&bbm_close"
let ov = 0
let k = 0
while k < 5
  if m[k] < 0
    let ov = ov - m[k]
  end
  let k = k + 1
end
* a reference that turns on where it must stay off counts as the whole p2 (3.9 us)
let gl = 0
if gz1 > thr
  let gl = gl + 1
end
if gz2 > thr
  let gl = gl + 1
end
if gz3 < thrp
  let gl = gl + 1
end
if gz4 < thrp
  let gl = gl + 1
end
if gz5 > thr
  let gl = gl + 1
end
if gz6 > thr
  let gl = gl + 1
end
if gz7 > thr
  let gl = gl + 1
end
if gz8 < thrp
  let gl = gl + 1
end
let ov = ov + gl*3900
echo "ref_glitches = $&gl"
echo "overlap_ns = $&ov"
let q_pos = qs1*1e12
let q_zero = qs2*1e15
let q_neg = qs5*1e12
let q_sym = (qs1 + qs5)/(qs1 - qs5)*1e6
echo "q_pos_pc = $&q_pos"
echo "q_zero_fc = $&q_zero"
echo "q_neg_pc = $&q_neg"
echo "q_asym_ppm = $&q_sym"
let qv = vector(6)
let qv[0] = abs(qp1)
let qv[1] = abs(qn1)
let qv[2] = abs(qp5)
let qv[3] = abs(qn5)
let qv[4] = abs(qp6)
let qv[5] = abs(qn6)
let qmax = vecmax(qv)*1e12
echo "ref_charge_pc = $&qmax"
.endc
.end
