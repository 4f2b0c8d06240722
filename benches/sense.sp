* sense
vdda vdda 0 {vdd}
xs vdda 0 vdda ten vptat vntc vramp icmp_s itst tacora_sense
.include loads.inc

* Under mismatch the plain operating point failed in 3 of 20 samples at slow_cold and fast_hot: gmin and
* source stepping failed, then ngspice's transient operating point stopped on 'timestep too small' (node
* xs.p1a). Its steps of at most 10 ns, against the configuration's 100 ns, with trtol=1 as in the startup
* bench, let each of them converge.
.option trtol=1

* A sweep's first point is a plain operating point, which in this self-biased core is found by a transient
* that can stop short of the settled state (0.56 mV on VPTAT at fast_hot). Each sweep therefore starts one
* degree outside 0 to 70 C and reads only its continuation points; the second runs down.
.control
optran 1 1 1 10n 300u 20u
save v(vptat) v(vntc) v(vdda)

* PIN AT 0 V, SEL PTAT
dc temp -1 70 1
let vp = v(vptat)[1,71]
let vn = v(vntc)[1,71]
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

* PIN AT VDDA, SEL NTC, SWEPT DOWN
alter vatest dc=$vdv
alter vsel dc=$vdv
dc temp 71 0 -1
let vp = v(vptat)[1,71]
let vn = v(vntc)[1,71]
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
let vptat_pin_shift_uv = abs(vp[43] - $p27)*1e6
print vptat_pin_shift_uv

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
