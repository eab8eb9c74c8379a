* fr_clkgen bench: phases, gaps, p2 delays, power and the EN-low state

.param tper = 7.8125u

Vdd vdd 0 {vdd}
Vss vss 0 0

Vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n {tper/2-1n} {tper})
Rclk clks clk 1k
Ven ens 0 pwl(0 0 2u 0 2.001u {vdd})
Ren ens en 1k
Vcal cals 0 pwl(0 0 1u 0 1.001u {vdd} 1.6u {vdd} 1.601u 0)
Rcal cals cal 1k
Iib ib 0 {ibias/2}
Cib ib 0 50f

XDUT clk en cal ib p1 p1b p1d p1db p1x p1xb p1c p1cb p2 p2b
+ pc pdac1 pdac1b pdac2 pdac2b rst rstb vdd vss fr_clkgen

* loads: gate capacitance of the switches each phase drives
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


.save v(vdd) v(p1) v(p1d) v(p1x) v(p1xb) v(p1c) v(p2) v(p2b) v(xdut.p2d) v(pc) v(pdac1) v(pdac1b) v(pdac2) v(pdac2b) v(rst) v(rstb) i(Vdd)
* max step 0.5 ns: the 10 ns ramps read about 1 ns short with a 2 ns step
.tran 0.1n 32.2u 0 0.5n

.control
set noaskquit
run
let vdd_v = v(vdd)[0]
let vh = vdd_v/2
let v10 = 0.1*vdd_v
let v90 = 0.9*vdd_v
* EN-low state (CAL low at 0.8 us, CAL high at 1.5 us), reset departures (0 to 2 us),
* edges of p2 in cycles 1 and 3, 10-90 % edges, power over cycles 1 to 3
meas tran s0_p1 find v(p1) at=0.8u
meas tran s0_p1d find v(p1d) at=0.8u
meas tran s0_p1x find v(p1x) at=0.8u
meas tran s0_p1c find v(p1c) at=0.8u
meas tran s0_p2 find v(p2) at=0.8u
meas tran s0_p2d find v(xdut.p2d) at=0.8u
meas tran s0_pc find v(pc) at=0.8u
meas tran s0_pdac1 find v(pdac1) at=0.8u
meas tran s0_pdac2 find v(pdac2) at=0.8u
meas tran s0_rst find v(rst) at=0.8u
meas tran s1_p1x find v(p1x) at=1.5u
meas tran s1_p1c find v(p1c) at=1.5u
meas tran e_p1 min v(p1) from=0 to=2u
meas tran e_p1d min v(p1d) from=0 to=2u
meas tran e_p2 max v(p2) from=0 to=2u
meas tran e_p2d max v(xdut.p2d) from=0 to=2u
meas tran e_pc max v(pc) from=0 to=2u
meas tran e_pdac1 max v(pdac1) from=0 to=2u
meas tran e_pdac2 max v(pdac2) from=0 to=2u
meas tran e_rst min v(rst) from=0 to=2u
meas tran a_p1f when v(p1)=$&vh fall=1 td=12.1u
meas tran a_p1df when v(p1d)=$&vh fall=1 td=12.1u
meas tran a_p1xf when v(p1x)=$&vh fall=1 td=12.1u
meas tran a_p2r when v(p2)=$&vh rise=1 td=12.1u
meas tran a_p2dr when v(xdut.p2d)=$&vh rise=1 td=12.1u
meas tran a_pcr when v(pc)=$&vh rise=1 td=12.1u
meas tran a_d1r when v(pdac1)=$&vh rise=1 td=12.1u
meas tran a_d2r when v(pdac2)=$&vh rise=1 td=12.1u
meas tran a_p2f when v(p2)=$&vh fall=1 td=16.0u
meas tran a_p2df when v(xdut.p2d)=$&vh fall=1 td=16.0u
meas tran a_pcf when v(pc)=$&vh fall=1 td=12.1u
meas tran a_d1f when v(pdac1)=$&vh fall=1 td=16.0u
meas tran a_d2f when v(pdac2)=$&vh fall=1 td=16.0u
meas tran a_p1r when v(p1)=$&vh rise=1 td=16.0u
meas tran a_p1dr when v(p1d)=$&vh rise=1 td=16.0u
meas tran c_p1f when v(p1)=$&vh fall=1 td=27.7u
meas tran c_p1df when v(p1d)=$&vh fall=1 td=27.7u
meas tran c_p2r when v(p2)=$&vh rise=1 td=27.7u
meas tran c_pcr when v(pc)=$&vh rise=1 td=27.7u
meas tran c_d1r when v(pdac1)=$&vh rise=1 td=27.7u
meas tran c_d2r when v(pdac2)=$&vh rise=1 td=27.7u
meas tran c_p2f when v(p2)=$&vh fall=1 td=31.6u
meas tran c_p2df when v(xdut.p2d)=$&vh fall=1 td=31.6u
meas tran c_d1f when v(pdac1)=$&vh fall=1 td=31.6u
meas tran c_d2f when v(pdac2)=$&vh fall=1 td=31.6u
meas tran c_p1r when v(p1)=$&vh rise=1 td=31.6u
meas tran tr_p1x trig v(p1x) val=$&v10 rise=1 td=16.0u targ v(p1x) val=$&v90 rise=1 td=16.0u
meas tran tf_p1x trig v(p1x) val=$&v90 fall=1 td=12.1u targ v(p1x) val=$&v10 fall=1 td=12.1u
meas tran tr_p1xb trig v(p1xb) val=$&v10 rise=1 td=12.1u targ v(p1xb) val=$&v90 rise=1 td=12.1u
meas tran tf_p1xb trig v(p1xb) val=$&v90 fall=1 td=16.0u targ v(p1xb) val=$&v10 fall=1 td=16.0u
meas tran tr_p2 trig v(p2) val=$&v10 rise=1 td=12.1u targ v(p2) val=$&v90 rise=1 td=12.1u
meas tran tf_p2 trig v(p2) val=$&v90 fall=1 td=16.0u targ v(p2) val=$&v10 fall=1 td=16.0u
meas tran tr_p2b trig v(p2b) val=$&v10 rise=1 td=16.0u targ v(p2b) val=$&v90 rise=1 td=16.0u
meas tran tf_p2b trig v(p2b) val=$&v90 fall=1 td=12.1u targ v(p2b) val=$&v10 fall=1 td=12.1u
meas tran a_p2bf when v(p2b)=$&vh fall=1 td=12.1u
meas tran tr_pc trig v(pc) val=$&v10 rise=1 td=12.1u targ v(pc) val=$&v90 rise=1 td=12.1u
meas tran tf_pc trig v(pc) val=$&v90 fall=1 td=12.1u targ v(pc) val=$&v10 fall=1 td=12.1u
meas tran tr_pd1 trig v(pdac1) val=$&v10 rise=1 td=12.1u targ v(pdac1) val=$&v90 rise=1 td=12.1u
meas tran tf_pd1 trig v(pdac1) val=$&v90 fall=1 td=16.0u targ v(pdac1) val=$&v10 fall=1 td=16.0u
meas tran tf_pd1b trig v(pdac1b) val=$&v90 fall=1 td=12.1u targ v(pdac1b) val=$&v10 fall=1 td=12.1u
meas tran tr_pd1b trig v(pdac1b) val=$&v10 rise=1 td=16.0u targ v(pdac1b) val=$&v90 rise=1 td=16.0u
meas tran tr_pd2 trig v(pdac2) val=$&v10 rise=1 td=12.1u targ v(pdac2) val=$&v90 rise=1 td=12.1u
meas tran tf_pd2 trig v(pdac2) val=$&v90 fall=1 td=16.0u targ v(pdac2) val=$&v10 fall=1 td=16.0u
meas tran tf_pd2b trig v(pdac2b) val=$&v90 fall=1 td=12.1u targ v(pdac2b) val=$&v10 fall=1 td=12.1u
meas tran tr_pd2b trig v(pdac2b) val=$&v10 rise=1 td=16.0u targ v(pdac2b) val=$&v90 rise=1 td=16.0u
meas tran tf_rst trig v(rst) val=$&v90 fall=1 td=1.9u targ v(rst) val=$&v10 fall=1 td=1.9u
meas tran tr_rstb trig v(rstb) val=$&v10 rise=1 td=1.9u targ v(rstb) val=$&v90 rise=1 td=1.9u
meas tran a_d1bf when v(pdac1b)=$&vh fall=1 td=12.1u
meas tran a_d1br when v(pdac1b)=$&vh rise=1 td=16.0u
meas tran a_d2bf when v(pdac2b)=$&vh fall=1 td=12.1u
meas tran a_d2br when v(pdac2b)=$&vh rise=1 td=16.0u
meas tran a_p1xbr when v(p1xb)=$&vh rise=1 td=12.1u
meas tran iavg avg i(Vdd) from=8.3125u to=31.75u
* EN-low state (volts)
echo "enlow_p1 = $&s0_p1"
echo "enlow_p1d = $&s0_p1d"
echo "enlow_p1x = $&s0_p1x"
echo "enlow_p1c = $&s0_p1c"
echo "enlow_p2 = $&s0_p2"
echo "enlow_p2d = $&s0_p2d"
echo "enlow_pc = $&s0_pc"
echo "enlow_pdac1 = $&s0_pdac1"
echo "enlow_pdac2 = $&s0_pdac2"
echo "enlow_rst = $&s0_rst"
echo "enlow_cal_p1x = $&s1_p1x"
echo "enlow_cal_p1c = $&s1_p1c"
* reset errors: phases that left their reset level by more than 10 % of VDD while EN was low
let lim = 0.1*vdd_v
let nerr = 0
if e_p1 < vdd_v - lim
  let nerr = nerr + 1
end
if e_p1d < vdd_v - lim
  let nerr = nerr + 1
end
if e_p2 > lim
  let nerr = nerr + 1
end
if e_p2d > lim
  let nerr = nerr + 1
end
if e_pc > lim
  let nerr = nerr + 1
end
if e_pdac1 > lim
  let nerr = nerr + 1
end
if e_pdac2 > lim
  let nerr = nerr + 1
end
if e_rst < vdd_v - lim
  let nerr = nerr + 1
end
if s0_p1x < vdd_v - lim
  let nerr = nerr + 1
end
if s0_p1c > lim
  let nerr = nerr + 1
end
if s1_p1x > lim
  let nerr = nerr + 1
end
if s1_p1c < vdd_v - lim
  let nerr = nerr + 1
end
echo "enlow_errors = $&nerr"
* cycle 1
let gap_p1d_p2 = (a_p2r - a_p1df)*1e9
let p1d_lag = (a_p1df - a_p1f)*1e9
let p1x_lag = (a_p1xf - a_p1f)*1e9
let pc_delay = (a_pcr - a_p2r)*1e9
let pdac1_after_pc = (a_d1r - a_pcr)*1e9
let pdac2_after_pdac1 = (a_d2r - a_d1r)*1e9
let last_edge = (a_d2r - a_p2r)*1e6
let p2d_lag = (a_p2df - a_p2f)*1e9
let gap_p2d_p1 = (a_p1r - a_p2df)*1e9
let pdac2_fall_before_pdac1 = (a_d1f - a_d2f)*1e9
let pc_fall_after_pdac1 = (a_pcf - a_d1r)*1e9
let pdac1_fall_after_p2d = (a_d1f - a_p2df)*1e9
let pdac2_fall_after_p2 = (a_d2f - a_p2f)*1e9
let p1d_rise_after_p1 = (a_p1dr - a_p1r)*1e9
let p2d_rise_after_p2 = (a_p2dr - a_p2r)*1e9
echo "gap_p2d_p1_ns = $&gap_p2d_p1"
echo "gap_p1d_p2_ns = $&gap_p1d_p2"
echo "p1d_lag_ns = $&p1d_lag"
echo "p1x_lag_ns = $&p1x_lag"
echo "p2d_lag_ns = $&p2d_lag"
echo "pc_delay_ns = $&pc_delay"
echo "pdac1_after_pc_ns = $&pdac1_after_pc"
echo "pdac2_after_pdac1_ns = $&pdac2_after_pdac1"
echo "last_edge_us = $&last_edge"
echo "pdac2_fall_before_pdac1_ns = $&pdac2_fall_before_pdac1"
echo "pc_fall_after_pdac1_ns = $&pc_fall_after_pdac1"
echo "pdac1_fall_after_p2d_ns = $&pdac1_fall_after_p2d"
echo "pdac2_fall_after_p2_ns = $&pdac2_fall_after_p2"
echo "p1d_rise_after_p1_ns = $&p1d_rise_after_p1"
echo "p2d_rise_after_p2_ns = $&p2d_rise_after_p2"
* cycle 3 against cycle 1: the largest change of any gap or delay
let dd = vector(8)
let dd[0] = abs((c_p2r - c_p1df) - (a_p2r - a_p1df))
let dd[1] = abs((c_p1df - c_p1f) - (a_p1df - a_p1f))
let dd[2] = abs((c_pcr - c_p2r) - (a_pcr - a_p2r))
let dd[3] = abs((c_d1r - c_pcr) - (a_d1r - a_pcr))
let dd[4] = abs((c_d2r - c_d1r) - (a_d2r - a_d1r))
let dd[5] = abs((c_p2df - c_p2f) - (a_p2df - a_p2f))
let dd[6] = abs((c_p1r - c_p2df) - (a_p1r - a_p2df))
let dd[7] = abs((c_d1f - c_d2f) - (a_d1f - a_d2f))
let cyc = vecmax(dd)*1e9
echo "cycle_change_ns = $&cyc"
* edges
let e1 = tr_p1x*1e9
let e2 = tf_p1x*1e9
let e3 = tr_p2*1e9
let e4 = tf_p2*1e9
let e5 = tr_p1xb*1e9
let e6 = tf_p1xb*1e9
let e7 = tr_p2b*1e9
let e8 = tf_p2b*1e9
echo "edge_p1x_rise_ns = $&e1"
echo "edge_p1x_fall_ns = $&e2"
echo "edge_p1xb_rise_ns = $&e5"
echo "edge_p1xb_fall_ns = $&e6"
echo "edge_p2_rise_ns = $&e3"
echo "edge_p2_fall_ns = $&e4"
echo "edge_p2b_rise_ns = $&e7"
echo "edge_p2b_fall_ns = $&e8"
let e9 = tr_pc*1e9
let e10 = tf_pc*1e9
let e11 = tr_pd1*1e9
let e12 = tf_pd1*1e9
let e13 = tr_pd1b*1e9
let e14 = tf_pd1b*1e9
let e15 = tr_pd2*1e9
let e16 = tf_pd2*1e9
let e17 = tr_pd2b*1e9
let e18 = tf_pd2b*1e9
let e19 = tf_rst*1e9
let e20 = tr_rstb*1e9
echo "edge_pc_rise_ns = $&e9"
echo "edge_pc_fall_ns = $&e10"
echo "edge_pdac1_rise_ns = $&e11"
echo "edge_pdac1_fall_ns = $&e12"
echo "edge_pdac1b_rise_ns = $&e13"
echo "edge_pdac1b_fall_ns = $&e14"
echo "edge_pdac2_rise_ns = $&e15"
echo "edge_pdac2_fall_ns = $&e16"
echo "edge_pdac2b_rise_ns = $&e17"
echo "edge_pdac2b_fall_ns = $&e18"
echo "edge_rst_fall_ns = $&e19"
echo "edge_rstb_rise_ns = $&e20"
let sk3 = (a_d1bf - a_d1r)*1e9
let sk4 = (a_d1br - a_d1f)*1e9
let sk5 = (a_d2bf - a_d2r)*1e9
let sk6 = (a_d2br - a_d2f)*1e9
echo "skew_pdac1b_after_pdac1_rise_ns = $&sk3"
echo "skew_pdac1b_after_pdac1_fall_ns = $&sk4"
echo "skew_pdac2b_after_pdac2_rise_ns = $&sk5"
echo "skew_pdac2b_after_pdac2_fall_ns = $&sk6"
let sk1 = (a_p2bf - a_p2r)*1e9
let sk2 = (a_p1xbr - a_p1xf)*1e9
echo "skew_p2b_after_p2_ns = $&sk1"
echo "skew_p1xb_after_p1x_ns = $&sk2"
let pw = -iavg*vdd_v*1e6
echo "power_uw = $&pw"
.endc
.end
