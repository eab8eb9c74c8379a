T-gate on-resistance across the signal range (DR5 / review case 1)
* Each switch under test carries 1 mV between its ends, swept over the whole
* signal range; Ron = 1 mV / I.  Gates at full drive: NMOS at VDD, PMOS at 0.
* One lvt NMOS at L = 0.15 and at L = 0.5, each alone and with a pfet_01v8.
.param vs=0.8
vdd vdd 0 {vdd}
vsig a 0 {vs}
* lvt NMOS, L = 0.15, W = 10
va1 a1 a 0
vb1 a b1 0.001
XN1 a1 vdd b1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt NMOS, L = 0.5, W = 10
va2 a2 a 0
vb2 a b2 0.001
XN2 a2 vdd b2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pfet_01v8, L = 0.15, W = 10
va3 a3 a 0
vb3 a b3 0.001
XP3 a3 0 b3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.dc vsig 0 {vdd} 0.01
.control
run
let r1 = 1e-3/abs(i(va1))
let r2 = 1e-3/abs(i(va2))
let r3 = 1e-3/abs(i(va3))
let g = abs(i(va1))+abs(i(va3))
let rtg1 = 1e-3/g
let g2 = abs(i(va2))+abs(i(va3))
let rtg2 = 1e-3/g2
meas dc rtg1_max max rtg1 from=0.5 to=1.1
meas dc rtg2_max max rtg2 from=0.5 to=1.1
meas dc r2_at_08 find r2 at=0.8
meas dc r1_at_08 find r1 at=0.8
meas dc r3_at_08 find r3 at=0.8
meas dc r2_at_095 find r2 at=0.95
meas dc r3_at_105 find r3 at=1.05
echo "rtg_l015_max_ohm = $&rtg1_max"
echo "rtg_l05_max_ohm = $&rtg2_max"
wrdata ron.txt r1 r2 r3 rtg1 rtg2
.endc
.end
