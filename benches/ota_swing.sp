OTA1 and OTA2 output swing: DC gain against the differential output
* Each OTA with fr_bias's 1 uA sink and vcmi as bench elements, its output CM held at vcm
* by a servo on cmfb (as in the AC benches), and a DC servo that sets the differential
* output: the gates sit at vcmi -+ (outp - outn - vd)/2, so outp - outn follows vd within
* 1/A.  vd is swept over +-1 V; A(vd) = d(outp - outn)/d(inp - inn).
* Figures, per OTA: gain_mid_db at vd = 0, and the lowest and highest output of one side
* (vcm -+ vd/2) at which A is still half of its value at vd = 0 (swing_lo_v, swing_hi_v):
* the linear output range that the integrators' swings are held to.
VDD vdd 0 {vdd}
VCMB vcmb 0 {vcm}
VD vd 0 0
VCMI vcmi 0 0.45

* OTA1 with the trim's mid-code fold currents
IB1 nb1 0 {ibias}
XO1 g1p g1n o1p o1n cm1 f1p f1n vb1 nb1 vdd 0 fr_ota1
ITP1 vdd f1p 0.381u
ITN1 vdd f1n 0.381u
BCM1 cm1 0 v = v(vb1) + 30*((v(o1p)+v(o1n))/2 - v(vcmb))
BGN1 g1n 0 v = v(vcmi) + 0.5*(v(o1p)-v(o1n)-v(vd))
BGP1 g1p 0 v = v(vcmi) - 0.5*(v(o1p)-v(o1n)-v(vd))
CL1P o1p 0 1p
CL1N o1n 0 1p

* OTA2
IB2 nb2 0 {ibias}
XO2 g2p g2n o2p o2n cm2 vb2 nb2 vdd 0 fr_ota2
BCM2 cm2 0 v = v(vb2) + 30*((v(o2p)+v(o2n))/2 - v(vcmb))
BGN2 g2n 0 v = v(vcmi) + 0.5*(v(o2p)-v(o2n)-v(vd))
BGP2 g2p 0 v = v(vcmi) - 0.5*(v(o2p)-v(o2n)-v(vd))
CL2P o2p 0 0.8p
CL2N o2n 0 0.8p

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.save v(o1p) v(o1n) v(g1p) v(g1n) v(o2p) v(o2n) v(g2p) v(g2n) v(vd) v(vcmb)
.control
dc vd -1 1 0.005
let vcmv = v(vcmb)[0]
let k = 0
foreach ota 1 2
  let vo = v(o{$ota}p) - v(o{$ota}n)
  let vi = v(g{$ota}p) - v(g{$ota}n)
  let a = abs(deriv(vo) / deriv(vi))
  let n = length(a)
  let imid = floor(n/2)
  let amid = a[imid]
  let gain_mid_db = 20*log10(amid)
  let ilo = imid
  while ilo > 0
    if a[ilo-1] < amid/2
      break
    end
    let ilo = ilo - 1
  end
  let ihi = imid
  while ihi < n-1
    if a[ihi+1] < amid/2
      break
    end
    let ihi = ihi + 1
  end
  * the side that swings low is outn at positive vd and outp at negative vd
  let swing_lo_v = vcmv - vd[ihi]/2
  let lo2 = vcmv + vd[ilo]/2
  if lo2 > swing_lo_v
    let swing_lo_v = lo2
  end
  let swing_hi_v = vcmv + vd[ihi]/2
  let hi2 = vcmv - vd[ilo]/2
  if hi2 < swing_hi_v
    let swing_hi_v = hi2
  end
  echo "ota{$ota}_gain_mid_db = $&gain_mid_db"
  echo "ota{$ota}_swing_lo_v = $&swing_lo_v"
  echo "ota{$ota}_swing_hi_v = $&swing_hi_v"
end
.endc
.end
