Fanrise fr_cmp bench: decision time at +-1 mV, kickback, offset by slow ramps

* A 1 mV decision rests on differences of 1e-3 of the node voltages: the default
* reltol (1e-3, about 1.8 mV at VDD) let coarse steps decide either way, so the
* tolerances are tightened and gear integration avoids trap ringing.
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

.param vstep = 1.08m
.param ks = 1
.param vc = 0
.param vw = 50m
.param nst = 200
.param tr0 = 235n
.param tr1 = {235n + nst*100n}

vdd vdd 0 {vdd}
vss vss 0 0
* the cell's own supply, to read its current
vddc vdd vddc 0

* strobe: 2 ns edges, two inverters of kit devices
vpcs pcs 0 pulse(0 {vdd} 50n 2n 2n 40n 100n)
xi1 pcs pcm vdd vss cmpbench_inv
xi2 pcm pcc vdd vss cmpbench_inv
* latch reset, low for the first 30 ns and again before the ramp
vrst rsts 0 pwl(0 0 30n 0 32n {vdd} 200n {vdd} 202n 0 230n 0 232n {vdd})
rrst rsts rstb 1k
* top-plate reset, p1 and its complement
vp1 p1s 0 pwl(0 {vdd} 30n {vdd} 32n 0 100n 0 102n {vdd} 130n {vdd} 132n 0 200n 0 202n {vdd} 230n {vdd} 232n 0)
vp1b p1bs 0 pwl(0 0 30n 0 32n {vdd} 100n {vdd} 102n 0 130n 0 132n {vdd} 200n {vdd} 202n 0 230n 0 232n {vdd})
rp1 p1s p1 1k
rp1b p1bs p1b 1k
vvcm vcms 0 {vcm}
rvcm vcms vcmn 1k
XNRP inp p1 vcmn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRP inp p1b vcmn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRN inn p1 vcmn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRN inn p1b vcmn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom plates: vc +- vstep around the two timed strobes, then the ramp
vbp bps 0 pwl(0 {vcm} 33n {vcm} 35n {vcm+(vc+ks*vstep)/2} 96n {vcm+(vc+ks*vstep)/2} 98n {vcm}
+ 133n {vcm} 135n {vcm+(vc-ks*vstep)/2} 196n {vcm+(vc-ks*vstep)/2} 198n {vcm}
+ 233n {vcm} {tr0} {vcm+(vc-vw)/2} {tr1} {vcm+(vc+vw)/2})
vbn bns 0 pwl(0 {vcm} 33n {vcm} 35n {vcm-(vc+ks*vstep)/2} 96n {vcm-(vc+ks*vstep)/2} 98n {vcm}
+ 133n {vcm} 135n {vcm-(vc-ks*vstep)/2} 196n {vcm-(vc-ks*vstep)/2} 198n {vcm}
+ 233n {vcm} {tr0} {vcm-(vc-vw)/2} {tr1} {vcm-(vc+vw)/2})
rbp bps bp 1k
rbn bns bn 1k

* 20 x 50 fF a side
XCP1 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP2 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP3 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP4 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP5 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP6 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP7 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP8 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP9 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP10 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP11 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP12 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP13 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP14 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP15 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP16 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP17 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP18 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP19 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCP20 inp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN1 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN2 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN3 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN4 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN5 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN6 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN7 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN8 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN9 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN10 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN11 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN12 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN13 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN14 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN15 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN16 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN17 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN18 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN19 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN20 inn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

xdut inp inn pcc rstb q qb vddc vss fr_cmp

* loads: DAC decoder gates and an output pin
cdq q 0 20f
cdqb qb 0 20f
cpq q 0 100f
cpqb qb 0 100f

.subckt cmpbench_inv a y VDD VSS
XP y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmpbench_inv

.control
save v(inp) v(inn) v(bp) v(bn) v(q) v(qb) v(pcc) v(vdd) i(vddc)
* ---- pass A: coarse ramp, -50 to +50 mV at 0.5 mV a strobe ----
tran 0.02n 20.3u 0 0.2n
let vh = vecmax(v(vdd))/2
let vdf = v(inp) - v(inn)
let vbd = v(bp) - v(bn)
meas tran tpc3 when v(pcc)=$&vh rise=3
meas tran tflip when v(q)=$&vh rise=1 from=240n
let kk = floor((tflip - tpc3)/100n) + 3
if kk < 4
  echo "error: q high at the ramp's first strobe: offset below the ramp"
  meas tran stop_here find v(no_such_node) at=1n
end
let kp = kk - 1
meas tran vdat find vdf when v(pcc)=$&vh rise=$&kk
meas tran vdpr find vdf when v(pcc)=$&vh rise=$&kp
meas tran vbat find vbd when v(pcc)=$&vh rise=$&kk
meas tran vbpr find vbd when v(pcc)=$&vh rise=$&kp
let vosc = 1e3*(vdat + vdpr)/2
let vbc = (vbat + vbpr)/2
* vectors stay with their plot: carry the results to the next passes as variables
set vhv = "$&vh"
set vbcv = "$&vbc"
set voscv = "$&vosc"
* ---- pass B: fine ramp, +-0.5 mV around A's threshold at 0.02 mV a strobe ----
alterparam vc = $vbcv
alterparam vw = 0.5m
alterparam nst = 50
reset
tran 0.02n 5.3u 0 0.2n
let vdf = v(inp) - v(inn)
let vbd = v(bp) - v(bn)
meas tran tpc3 when v(pcc)=$vhv rise=3
meas tran tflip when v(q)=$vhv rise=1 from=240n
let kk = floor((tflip - tpc3)/100n) + 3
if kk < 4
  echo "error: fine ramp: q high at its first strobe"
  meas tran stop_here find v(no_such_node) at=1n
end
let kp = kk - 1
meas tran vdat find vdf when v(pcc)=$vhv rise=$&kk
meas tran vdpr find vdf when v(pcc)=$vhv rise=$&kp
meas tran vbat find vbd when v(pcc)=$vhv rise=$&kk
meas tran vbpr find vbd when v(pcc)=$vhv rise=$&kp
let vosv = (vdat + vdpr)/2
let vos = 1e3*vosv
let vbf = (vbat + vbpr)/2
set vosvv = "$&vosv"
set vosm = "$&vos"
set vbfv = "$&vbf"
* ---- pass C: +-1 mV past the threshold, decision time and kickback ----
alterparam vc = $vbfv
reset
tran 0.02n 300n 0 0.1n
let vh = $vhv
let vosv = $vosvv
let vdf = v(inp) - v(inn)
* strobe 1: q rises, qb falls
meas tran tpc1 when v(pcc)=$&vh rise=1
meas tran tq1 when v(q)=$&vh rise=1
meas tran tqb1 when v(qb)=$&vh fall=1
* strobe 2: q falls, qb rises
meas tran tpc2 when v(pcc)=$&vh rise=2
meas tran tq2 when v(q)=$&vh fall=1
meas tran tqb2 when v(qb)=$&vh rise=1
let tp = 1e9*(tq1 - tpc1)
let tpb = 1e9*(tqb1 - tpc1)
let tn = 1e9*(tq2 - tpc2)
let tnb = 1e9*(tqb2 - tpc2)
if tpb > tp
  let tp = tpb
end
if tnb > tn
  let tn = tnb
end
let td = tp
if tn > td
  let td = tn
end
meas tran vinp find vdf at=$&tpc1
meas tran vinn find vdf at=$&tpc2
let vinpm = 1e3*(vinp - vosv)
let vinnm = 1e3*(vinn - vosv)
* the decisions must land before the strobe ends and stay
let tchk1 = tpc1 + 35n
let tchk2 = tpc2 + 35n
meas tran qp find v(q) at=$&tchk1
meas tran qn find v(q) at=$&tchk2
if qp < vh
  echo "error: q low after +1 mV"
  meas tran stop_here find v(no_such_node) at=1n
end
if qn > vh
  echo "error: q high after -1 mV"
  meas tran stop_here find v(no_such_node) at=1n
end
* kickback while pc is high in strobe 1 (pc falls near 92 ns). The first 2 ns
* hold the edge's spike, whose height is set by this bench's 1 kohm bottom-plate
* drivers (kick_peak_mv); kick_mv is what stays on the inputs while pc is high.
let tk0 = tpc1 + 2n
let tk1 = tpc1 + 39n
let tk2 = tpc1 + 43.5n
meas tran vp0 find v(inp) at=$&tpc1
meas tran vn0 find v(inn) at=$&tpc1
meas tran vpmax max v(inp) from=$&tk0 to=$&tk1
meas tran vpmin min v(inp) from=$&tk0 to=$&tk1
meas tran vnmax max v(inn) from=$&tk0 to=$&tk1
meas tran vnmin min v(inn) from=$&tk0 to=$&tk1
meas tran vpmaxa max v(inp) from=$&tpc1 to=$&tk1
meas tran vpmina min v(inp) from=$&tpc1 to=$&tk1
meas tran vnmaxa max v(inn) from=$&tpc1 to=$&tk1
meas tran vnmina min v(inn) from=$&tpc1 to=$&tk1
meas tran vdmax max vdf from=$&tpc1 to=$&tk1
meas tran vdmin min vdf from=$&tpc1 to=$&tk1
meas tran vdres find vdf at=$&tk2
let kick = vpmax - vp0
if vp0 - vpmin > kick
  let kick = vp0 - vpmin
end
if vnmax - vn0 > kick
  let kick = vnmax - vn0
end
if vn0 - vnmin > kick
  let kick = vn0 - vnmin
end
let kickm = 1e3*kick
let kpk = vpmaxa - vp0
if vp0 - vpmina > kpk
  let kpk = vp0 - vpmina
end
if vnmaxa - vn0 > kpk
  let kpk = vnmaxa - vn0
end
if vn0 - vnmina > kpk
  let kpk = vn0 - vnmina
end
let kpkm = 1e3*kpk
let kd = vdmax - vinp
if vinp - vdmin > kd
  let kd = vinp - vdmin
end
let kdm = 1e3*kd
let kres = 1e3*(vdres - vinp)
* energy of strobe 2's cycle, in which q and qb toggle (their loads included),
* short of the latch reset at 200 ns; currents at rest
let tca = tpc2 - 45n
let tcb = tpc2 + 45n
meas tran qcyc integ i(vddc) from=$&tca to=$&tcb
let ecyc = 1e15*qcyc*2*vh
let pw = ecyc*1e-15*128e3*1e9
let tq1a = tpc2 + 25n
let tq1b = tpc2 + 38n
let ilo = i(vddc)[0]
meas tran ihi avg i(vddc) from=$&tq1a to=$&tq1b
let ist = 1e9*abs(ilo)
if 1e9*abs(ihi) > ist
  let ist = 1e9*abs(ihi)
end
echo "t_pos_ns = $&tp"
echo "t_neg_ns = $&tn"
echo "t_decide_ns = $&td"
echo "vin_pos_mv = $&vinpm"
echo "vin_neg_mv = $&vinnm"
echo "kick_mv = $&kickm"
echo "kick_peak_mv = $&kpkm"
echo "kick_diff_mv = $&kdm"
echo "kick_resid_mv = $&kres"
echo "vos_mv = $vosm"
echo "vos_coarse_mv = $voscv"
echo "energy_fj = $&ecyc"
echo "power_nw = $&pw"
echo "i_static_na = $&ist"
.endc
.end
