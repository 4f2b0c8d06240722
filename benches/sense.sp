* sense
* the supply {vdd} comes from the corner (signoff); no default here, which would override it
vdda vdda 0 {vdd}
xs vdda 0 ten vptat vntc vramp icmp_s itst tacora_sense
.include loads.inc

* A sweep's first point is an operating point of its own, which in this self-biased core can settle on a
* neighbouring solution. Each sweep runs 0 to 70 C, and its ends are then held
* against a plain operating point at 0 and at 70 C (sweep_op_uv, both levels added).
.control
save v(vptat) v(vntc) v(vdda)

* PIN AT 0 V, SEL PTAT
dc temp 0 70 1
let vp = v(vptat)[0,70]
let vn = v(vntc)[0,70]
let idx = vector(71)
let slope = (vp[70] - vp[0])/70
let dev = (vp - (vp[0] + slope*idx))/slope
let ptat_nonlin_c = vecmax(abs(dev))
print ptat_nonlin_c
let level_v = vecmin(vp)
print level_v
let level_v = vecmax(vp)
print level_v
let level_v = vecmin(vn)
print level_v
let level_v = vecmax(vn)
print level_v
let vptat_slope_mv_per_k = slope*1000
print vptat_slope_mv_per_k
let vntc_slope_mv_per_k = (vn[70] - vn[0])/70*1000
print vntc_slope_mv_per_k
let p27 = vp[27]
set p27 = $&p27
let vdv = v(vdda)[0]
set vdv = $&vdv
let p0 = vp[0]
let n0 = vn[0]
let p70 = vp[70]
let n70 = vn[70]
set p0 = $&p0
set n0 = $&n0
set p70 = $&p70
set n70 = $&n70
option temp=0
op
let d0 = (abs(v(vptat) - $p0) + abs(v(vntc) - $n0))*1e6
set d0 = $&d0
option temp=70
op
let d70 = (abs(v(vptat) - $p70) + abs(v(vntc) - $n70))*1e6
let sweep_op_uv = max($d0, d70)
print sweep_op_uv

* PIN AT VDDA, SEL NTC
alter vatest dc=$vdv
alter vsel dc=$vdv
dc temp 0 70 1
let vp = v(vptat)[0,70]
let vn = v(vntc)[0,70]
let idx = vector(71)
let slope = (vp[70] - vp[0])/70
let dev = (vp - (vp[0] + slope*idx))/slope
let ptat_nonlin_c = vecmax(abs(dev))
print ptat_nonlin_c
let level_v = vecmin(vp)
print level_v
let level_v = vecmax(vp)
print level_v
let level_v = vecmin(vn)
print level_v
let level_v = vecmax(vn)
print level_v
let vptat_pin_shift_uv = abs(vp[27] - $p27)*1e6
print vptat_pin_shift_uv
let p0 = vp[0]
let n0 = vn[0]
let p70 = vp[70]
let n70 = vn[70]
set p0 = $&p0
set n0 = $&n0
set p70 = $&p70
set n70 = $&n70
option temp=0
op
let d0 = (abs(v(vptat) - $p0) + abs(v(vntc) - $n0))*1e6
set d0 = $&d0
option temp=70
op
let d70 = (abs(v(vptat) - $p70) + abs(v(vntc) - $n70))*1e6
let sweep_op_uv = max($d0, d70)
print sweep_op_uv

* VPTAT AT THE SUPPLY ENDS, 27 C
alter vatest dc=0
alter vsel dc=0
option temp=27
alter vdda dc=1.08
op
let vptat_108 = v(vptat)
print vptat_108
set p108 = $&vptat_108
alter vdda dc=1.32
op
let vptat_132 = v(vptat)
print vptat_132
let vptat_supply_mv = abs(vptat_132 - $p108)*1000
print vptat_supply_mv
.endc
.end
