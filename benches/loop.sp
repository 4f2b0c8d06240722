* loop
vdda vdda 0 {vdd}
xs vdda 0 vdda ten vptat vntc vramp icmp_s itst tacora_sense
.include loads.inc
.include remote_off.inc

* TEST CURRENT INTO VPG
* The core has no break point, so the loop is opened by Blackman's relation: with G1 and G34 held at AC
* ground in the second run (1 F, same DC levels) the loop is dead, and L = 1 - Z_dead/Z_cl. pm_deg is the
* angle of L from +1 where |L| crosses 1, or 180 where |L| stays below 1.
iinj 0 xs.vpg dc 0 ac 1n
cg1 xs.g1 0 1e-30
cg34 xs.g34 0 1e-30
* benches/loop.py runs this deck with a .nodeset on every node from a sweep down from 71 C: at slow, 0 C the
* plain operating point failed, and ngspice's transient fallback returned a state that read |L| = 49.9 where
* the swept point reads 0.75 (doc/failures.md). The transient fallback stays, in 10 ns steps.
.control
optran 1 1 1 10n 300u 20u
ac dec 20 1 100meg
let zcl = v(xs.vpg)
alter cg1 c=1
alter cg34 c=1
ac dec 20 1 100meg
let zd = v(xs.vpg)
let l = 1 - zd/ac1.zcl
let lmag = mag(l)
let loop_gain_dc = lmag[0]
print loop_gain_dc
let lmax = vecmax(lmag)
print lmax
if lmax < 1
  let pm_deg = 180
else
  meas ac fcross when lmag=1 cross=LAST
  let k = 0
  while frequency[k] < fcross
    let k = k + 1
  end
  let pm_deg = abs(180/pi*ph(l[k]))
end
print pm_deg
.endc
.end
