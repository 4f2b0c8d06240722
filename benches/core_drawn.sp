* core_drawn: the drawn core's current at each temperature and supply (row core_current), loaded as in the
* circuit: both muxes (test mux off), the comparator's bias diode on ICMP, the ramp node held at mid-ramp
* (0.4 V) as a DC condition. The current is read on ICMP, the unit copy, through a source.
* ngspice's own operating point of the running core failed at slow_cold, 0 and 27 C (gmin and source stepping
* and the transient fallback), so the deck starts powered down as the core bench does, EN rises at 1 us, and
* the current is read over the last 10 us of 150 us. It must agree with the 10 us before to 0.05 %.
.include $ROOT/spice/tacora_cmp.spice
.include $ROOT/spice/tacora_mux.spice
.include $ROOT/spice/tacora_mux_paths.spice
.include $ROOT/spice/tacora_tmux.spice
.include $ROOT/spice/tacora_tmux_paths.spice
vdda vdda 0 {vdd}
ven en_s 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_s en 1k
vten ten 0 0
xs vdda 0 en ten vptat vntc vramp icmp_s itst tacora_sense
vicmp icmp_s icmp 0
xc vdda 0 vdda vramp vth icmp cmpo tacora_cmp
xm vdda 0 vptat vntc 0 0 0 0 vth tacora_mux
xt vdda 0 vptat vntc itst 0 0 0 ten 0 0 0 atest tacora_tmux
vramp vramp 0 0.4
ratest atest 0 10g
catest atest 0 10p

* STEP CONTROL AND THE POWERED-DOWN START, as in the core bench
.option trtol=1 chgtol=1e-16
.ic v(xs.enb)={vdd} v(xs.eni)=0 v(xs.g1)=0 v(xs.g34)=0 v(xs.vgd)=0 v(xs.sn)=0 v(xs.vpg)={vdd} v(xs.vcp)={vdd}

.control
save i(vicmp)
let i_end = -1
let i_before = -1
tran 10n 150u 0 200n
meas tran i_end avg i(vicmp) from=140u to=150u
meas tran i_before avg i(vicmp) from=130u to=140u
if i_end > 0 & abs(i_before/i_end - 1) < 5e-4
  let i_core_na = i_end*1e9
  print i_core_na
else
  echo "the current did not settle: no figure"
end
.endc
.end
