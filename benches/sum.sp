fr_sum unit bench: the shared top-plate voltage against the equation
* Expected outn - outp after p2: (2/19)(0.1 + 0.2 - 0.08 - 0.4) = -18.9 mV, less the
* top plate's wiring and junctions.
vdd vdd 0 {vdd}
vcmx vcm 0 {vcm}
vxp xp 0 {vcm+0.05}
vxn xn 0 {vcm-0.05}
v1p v1p 0 {vcm+0.025}
v1n v1n 0 {vcm-0.025}
v2p v2p 0 {vcm-0.01}
v2n v2n 0 {vcm+0.01}
vrp rp 0 {vrefp}
vrn rn 0 {vrefn}
vp1 p1s 0 pwl(0 {vdd} 3.9u {vdd} 3.902u 0)
vp1b p1bs 0 pwl(0 0 3.9u 0 3.902u {vdd})
vp1d p1ds 0 pwl(0 {vdd} 3.91u {vdd} 3.912u 0)
vp1db p1dbs 0 pwl(0 0 3.91u 0 3.912u {vdd})
vp2 p2s 0 pwl(0 0 3.93u 0 3.932u {vdd})
vp2b p2bs 0 pwl(0 {vdd} 3.93u {vdd} 3.932u 0)
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1d p1ds p1d 100
rp1db p1dbs p1db 100
rp2 p2s p2 100
rp2b p2bs p2b 100
x1 xp xn v1p v1n v2p v2n rn rp vcm outp outn p1 p1d p1db p2 vdd 0 fr_sum
* comparator input load, about 10 fF a side
cinp outp 0 10f
cinn outn 0 10f
.tran 1n 4.2u 0 5n
.control
run
let d = v(outn) - v(outp)
meas tran vsum find d at=4.1u
meas tran vsum10 find d at=3.942u
let err10 = abs(vsum10 - vsum)
let cmt = (v(outp) + v(outn))/2
meas tran topcm find cmt at=4.1u
let vsum_mv = vsum*1000
let err10_mv = err10*1000
let top_cm_mv = topcm*1000
print vsum_mv err10_mv top_cm_mv
.endc
.end
