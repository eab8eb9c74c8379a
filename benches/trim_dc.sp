Fanrise fr_trim unit bench: differential fold current at every trim code
* Hazard: voltage sources at 0.3 V stand in for OTA1's fold nodes (0.2 to 0.45 V in
* the OTA); fold_sens_pct and mid_skew_na say how far the real nodes move the span.

.param vfold = 0.3

vdd vdd 0 {vdd}
vss vss 0 0
* fr_bias's 1 uA sink from the trim's ibias port
ib ibias 0 {ibias}

* OTA1's fold nodes (this unit bench only)
vfp foldp 0 {vfold}
vfn foldn 0 {vfold}

* host pins: code c swept by vc; bit j = floor(c / 2^j) mod 2, at 0 / VDD
vc code 0 0
b6 p6 0 v = {vdd}*(floor(v(code)/64+1e-3) - 2*floor(v(code)/128+1e-3))
b5 p5 0 v = {vdd}*(floor(v(code)/32+1e-3) - 2*floor(v(code)/64+1e-3))
b4 p4 0 v = {vdd}*(floor(v(code)/16+1e-3) - 2*floor(v(code)/32+1e-3))
b3 p3 0 v = {vdd}*(floor(v(code)/8+1e-3) - 2*floor(v(code)/16+1e-3))
b2 p2 0 v = {vdd}*(floor(v(code)/4+1e-3) - 2*floor(v(code)/8+1e-3))
b1 p1 0 v = {vdd}*(floor(v(code)/2+1e-3) - 2*floor(v(code)/4+1e-3))
b0 p0 0 v = {vdd}*(floor(v(code)+1e-3) - 2*floor(v(code)/2+1e-3))
r6 p6 t6 1k
r5 p5 t5 1k
r4 p4 t4 1k
r3 p3 t3 1k
r2 p2 t2 1k
r1 p1 t1 1k
r0 p0 t0 1k

xdut foldp foldn t6 t5 t4 t3 t2 t1 t0 ibias vdd vss fr_trim

.control
save i(vfp) i(vfn) ibias
dc vc 0 127 1
let d = (i(vfp) - i(vfn))*1e9
let s = d[1,127] - d[0,126]
let iu = (d[127] - d[0])/254
let lsb = (d[127] - d[0])/127
let smax = vecmax(s)
let smin = vecmin(s)
let spos = d[127] - d[64]
let sneg = d[64] - d[0]
let mid = d[64]
let dnl = s/lsb - 1
let dnlmax = vecmax(abs(dnl))
let cidx = vector(128)
let inl = (d - d[0] - lsb*cidx)/lsb
let inlmax = vecmax(abs(inl))
let c1 = dnl[15]
let c2 = dnl[31]
let c3 = dnl[47]
let c4 = dnl[63]
let c5 = dnl[79]
let c6 = dnl[95]
let c7 = dnl[111]
let cv = vector(7)
let cv[0] = abs(c1)
let cv[1] = abs(c2)
let cv[2] = abs(c3)
let cv[3] = abs(c4)
let cv[4] = abs(c5)
let cv[5] = abs(c6)
let cv[6] = abs(c7)
let cmax = vecmax(cv)
let isum = (i(vfp)[64] + i(vfn)[64])*1e9
let vb = v(ibias)[64]
echo "i_unit_na = $&iu"
echo "step_max_na = $&smax"
echo "step_min_na = $&smin"
echo "span_pos_na = $&spos"
echo "span_neg_na = $&sneg"
echo "mid_na = $&mid"
echo "dnl_max_lsb = $&dnlmax"
echo "inl_max_lsb = $&inlmax"
echo "dnl_c1_lsb = $&c1"
echo "dnl_c2_lsb = $&c2"
echo "dnl_c3_lsb = $&c3"
echo "dnl_c4_lsb = $&c4"
echo "dnl_c5_lsb = $&c5"
echo "dnl_c6_lsb = $&c6"
echo "dnl_c7_lsb = $&c7"
echo "dnl_carry_max_lsb = $&cmax"
echo "i_sum_na = $&isum"
echo "v_ibias = $&vb"
* compliance: both fold nodes at 0.2 V, then at 0.45 V, codes 0 and 127
set store = $curplot
alter vfp dc = 0.2
alter vfn dc = 0.2
dc vc 0 127 127
let dlo = (i(vfp) - i(vfn))*1e9
set plo = $curplot
alter vfp dc = 0.45
alter vfn dc = 0.45
dc vc 0 127 127
let dhi = (i(vfp) - i(vfn))*1e9
let spanlo = {$plo}.dlo[1] - {$plo}.dlo[0]
let spanhi = dhi[1] - dhi[0]
let fsens = 100*(spanhi - spanlo)/({$store}.spos + {$store}.sneg)
echo "fold_sens_pct = $&fsens"
* skew: foldp at 0.2 V, foldn at 0.45 V, mid-code
alter vfp dc = 0.2
alter vfn dc = 0.45
dc vc 64 64 1
let dsk = (i(vfp) - i(vfn))*1e9
let skew = dsk - {$store}.mid
echo "mid_skew_na = $&skew"
.endc
.end
