* leak: off-state leakage of the ramp's reset switch at each threshold
vdda vdda 0 {vdd}
xr vdda 0 vdda vramp cmpo tick tacora_ramp
xl tick_l tick vdda 0 sg13g2_buf_1
* comparator output held low through 1 kohm, the ramp node held at each threshold by an ammeter source
vcmpo cmpo_s 0 0
rcmpo cmpo_s cmpo 1k
vramp vramp 0 0.55
.control
save i(vramp)
op
let leak_055_pa = -i(vramp)*1e12
print leak_055_pa
alter vramp dc=0.65
op
let leak_065_pa = -i(vramp)*1e12
print leak_065_pa
.endc
.end
