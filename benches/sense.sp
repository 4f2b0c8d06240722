* sense: PTAT and NTC levels over 0..70 C (rows ptat_linearity and levels), with the real loads on VPTAT and
* VNTC: the threshold mux (each SEL) and the off test mux, its pin forced to 0 V and to VDDA (review DR4).
* Also prints VPTAT at both supply ends at 27 C (review DR3) and the shift of VPTAT that the pin causes.
.param vdd=1.2
vdda vdda 0 {vdd}
vten ten 0 0
xs vdda 0 ten vptat vntc vramp icmp itst tacora_sense
xc vdda 0 vramp vth icmp cmpo tacora_cmp
xm vdda 0 vptat vntc sel vth tacora_mux
xt vdda 0 vptat vntc itst ten 0 0 atest tacora_tmux
vramp vramp 0 0.4
vsel sel 0 0
* the tester forces the pin through 1 kohm
vatest atest_f 0 0
ratest atest_f atest 1k
.control
save v(vptat) v(vntc) v(vdda)
* --- pin at 0 V, SEL = PTAT
dc temp 0 70 1
let vp = v(vptat)
let vn = v(vntc)
let idx = vector(71)
let slope = (vp[70] - vp[0])/70
let dev = (vp - (vp[0] + slope*idx))/slope
let adev = abs(dev)
let ptat_nonlin_c = vecmax(adev)
print ptat_nonlin_c
* each extreme of each level is printed, and each is held to the row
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
let p27v = vp[27]
set p27 = $&p27v
let vdv = v(vdda)[0]
set vdv = $&vdv
* --- pin at VDDA, SEL = NTC: the other state of every switch on the level nodes
alter vatest dc=$vdv
alter vsel dc=$vdv
dc temp 0 70 1
let vp2 = v(vptat)
let vn2 = v(vntc)
let idx = vector(71)
let slope2 = (vp2[70] - vp2[0])/70
let dev2 = (vp2 - (vp2[0] + slope2*idx))/slope2
let adev2 = abs(dev2)
let ptat_nonlin_c = vecmax(adev2)
print ptat_nonlin_c
* each extreme of each level is printed, and each is held to the row
let level_v = vecmin(vp2)
print level_v
let level_v = vecmax(vp2)
print level_v
let level_v = vecmin(vn2)
print level_v
let level_v = vecmax(vn2)
print level_v
let vptat_pin_shift_uv = abs(vp2[27] - $p27)*1e6
print vptat_pin_shift_uv
* --- VPTAT at both supply ends, 27 C (review DR3)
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
