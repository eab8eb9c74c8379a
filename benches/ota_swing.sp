OTA1 and OTA2 output swing: DC gain against the differential output
VDD vdd 0 {vdd}
VCMB vcmb 0 {vcm}
VD vd 0 0
VCMI vcmi 0 0.45

* OTA1 with equal fold currents, as the trim gives at mid-code (64 units a side)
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
dc vd -2.4 2.4 0.005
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
  * saturated output: the smaller differential output at the sweep's ends, where the
  * servo drives the gates 0.3 V or more past balance
  let vo_lo = abs(vo[0])
  let vo_hi = abs(vo[n-1])
  let sat_v = vo_lo
  if vo_hi < sat_v
    let sat_v = vo_hi
  end
  echo "ota{$ota}_sat_v = $&sat_v"
end
.endc
.end
