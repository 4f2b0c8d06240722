* loop: stability of the core's self-biased loop (row core_loop).
* The loop is opened at the mirror gate VPG by Blackman's impedance relation, since tacora_sense has no
* break point of its own: an AC test current into VPG gives the closed-loop impedance Z_cl; a second run
* with the loop's two return paths held at AC ground (1 F from G1 and from G34, which keeps every DC level)
* gives the impedance with the loop dead, Z_dead. With VPG shorted no signal returns (T_sc = 0), so
*   Z_cl = Z_dead / (1 + T_oc)   and the loop gain, positive feedback, is   L = -T_oc = 1 - Z_dead / Z_cl.
* The loop would oscillate where L = +1. pm_deg is the angle of L from +1 where |L| crosses 1, or 180 where
* |L| stays below 1 at every frequency (the row's own convention); loop_gain_dc is |L| at 1 Hz.
.param vdd=1.2
vdda vdda 0 {vdd}
vten ten 0 0
xs vdda 0 ten vptat vntc vramp icmp itst tacora_sense
xc vdda 0 vramp vth icmp cmpo tacora_cmp
xm vdda 0 vptat vntc 0 vth tacora_mux
xt vdda 0 vptat vntc itst ten 0 0 atest tacora_tmux
cr vramp 0 2p
ra atest 0 10g
* the test current into the mirror gate, and the two AC grounds (open in the first run)
iinj 0 xs.vpg dc 0 ac 1n
cg1 xs.g1 0 1e-30
cg34 xs.g34 0 1e-30
.control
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
