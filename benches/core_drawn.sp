* core_drawn: the drawn core's current at each temperature and supply (row core_current), loaded as in the
* circuit: both muxes (test mux off), the comparator's bias diode on ICMP, the ramp node held at mid-ramp
* (0.4 V) as a DC condition. The current is read on ICMP, the unit copy, through a source.
.include $ROOT/spice/tacora_cmp.spice
.include $ROOT/spice/tacora_mux.spice
.include $ROOT/spice/tacora_tmux.spice
vdda vdda 0 {vdd}
vten ten 0 0
xs vdda 0 vdda ten vptat vntc vramp icmp_s itst tacora_sense
vicmp icmp_s icmp 0
xc vdda 0 vdda vramp vth icmp cmpo tacora_cmp
xm vdda 0 vptat vntc 0 vth tacora_mux
xt vdda 0 vptat vntc itst ten 0 0 atest tacora_tmux
vramp vramp 0 0.4
ratest atest 0 10g
catest atest 0 10p
.control
op
let i_core_na = i(vicmp)*1e9
print i_core_na
.endc
.end
