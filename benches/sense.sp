* sense
vdda vdda 0 {vdd}
xs vdda 0 vdda ten vptat vntc vramp icmp_s itst tacora_sense
.include loads.inc
.include remote_off.inc

* The plain operating point at slow_cold (0 C and below, 1.08 V) fails: Newton's iterations on the drawn core
* reach NaN, gmin and source stepping fail, and ngspice's transient operating point took 85 s a run. At 70 C
* and above source stepping finds it in seconds. Every sweep therefore starts at 71 C or at 70 C and runs
* down, each point continued from the one before. The transient operating point stays as the fallback, in
* steps of at most 10 ns with trtol=1 (at the configuration's 100 ns it stopped on 'timestep too small').
.option trtol=1

.control
optran 1 1 1 10n 300u 20u
save v(vptat) v(vntc) v(vdda) v(xs.vgd)
let vdv = @vdda[dc]
set vdv = $&vdv

* PIN AT 0 V, SEL PTAT
* One sweep for the levels and the supply ends: at each temperature from 71 down to -1 C, VDDA at 1.08, 1.20
* and 1.32 V (73 x 3 points). The first point is the operating point; 0 to 70 C are read, at the corner's
* supply for the levels and at 27 C for the supply ends.
dc vdda 1.08 1.32 0.12 temp 71 -1 -1
let vs3 = v(vdda)[0,2]
let isup = -1
let k = 0
while k < 3
  if abs(vs3[k] - $vdv) < 1e-6
    let isup = k
  end
  let k = k + 1
end
if isup < 0
  echo "the corner's supply is not 1.08, 1.20 or 1.32 V: no level figures"
end
* the corner's supply, 0 to 70 C in rising order
let vpa = v(vptat)
let vna = v(vntc)
let vp = vector(71)
let vn = vector(71)
let k = 0
while k < 71
  let vp[k] = vpa[3*(71 - k) + isup]
  let vn[k] = vna[3*(71 - k) + isup]
  let k = k + 1
end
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
let low = vecmin(vp)
if vecmin(vn) < low
  let low = vecmin(vn)
end
set low = $&low

* VPTAT AT THE SUPPLY ENDS, 27 C
let vptat_108 = vpa[3*44]
print vptat_108
let vptat_132 = vpa[3*44 + 2]
print vptat_132
let vptat_supply_mv = abs(vptat_132 - vptat_108)*1000
print vptat_supply_mv

* HEADROOM OF THE DIVIDER GATE AT 70 C
* VDDA is swept down at 70 C. V_SD,min is VDDA - VGD where VPTAT's slope over VDDA has doubled from its
* value between 1.32 and 1.20 V. The room is what the gate leaves for 3 n sigma of its spread at 1.08 V;
* the margin takes off 3 sigma of VGD at ss, 1.08 V, 70 C, 10.5 mV over 40 samples (doc/matching.md). Under
* mismatch samples the margin counts the sample's own offset twice and is not read.
option temp=70
dc vdda 1.325 0.85 -0.005
let vp = v(vptat)
let slope_hi = (vp[1] - vp[25])/(1.32 - 1.20)
let knee = deriv(vp) - 2*slope_hi
let vs = v(vdda)
let vg = v(xs.vgd)
* the knee's first rise through zero, found by a loop and not by meas: a meas that finds nothing voids the
* run's other figures, and a broken divider (the planted fault) has no knee
let n = length(knee)
let k = 1
let at = 0
while k < n
  if at = 0
    if knee[k] > 0 & knee[k - 1] <= 0
      let at = k
    end
  end
  let k = k + 1
end
if at > 0
  let share = -knee[at - 1]/(knee[at] - knee[at - 1])
  let vdd_knee = vs[at - 1] + share*(vs[at] - vs[at - 1])
  let vgd_knee = vg[at - 1] + share*(vg[at] - vg[at - 1])
  let vsd_min_v = vdd_knee - vgd_knee
  let vgd_hot_v = vg[49]
  print vsd_min_v
  print vgd_hot_v
  let gate_room_mv = (1.05 - vgd_hot_v - vsd_min_v)*1000
  print gate_room_mv
  let vgd_sigma_mv = 10.5
  let gate_margin_mv = gate_room_mv - 3*vgd_sigma_mv
  print gate_margin_mv
else
  echo "the VDDA sweep at 70 C found no knee: no headroom figures"
end

option temp=27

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

* LOWEST LEVEL OF BOTH SWEEPS, once a run for the spread row
let level_low_v = $low
if vecmin(vp) < level_low_v
  let level_low_v = vecmin(vp)
end
if vecmin(vn) < level_low_v
  let level_low_v = vecmin(vn)
end
print level_low_v

.endc
.end
