* model_loop: comparator and ramp around the trip at 0, 27 and 70 C, for the error model
vdda vdda 0 {vdd}
xm vdda 0 vptat vptat sel vth tacora_mux
xc vdda 0 inp vth icmp cmpo tacora_cmp
xr vdda 0 vramp cmpo_r tick tacora_ramp

* WIRE LOADS AS IN TACORA_TOP
xwp vptat 0 cparasitic c=30f
xwt vth 0 cparasitic c=15f
xwr vramp 0 cparasitic c=20f
xwi icmp 0 cparasitic c=10f
xwc cmpo 0 cparasitic c=10f

* CORE OUTPUTS FROM THE MODEL'S SENSE RUN
* vtemp selects the values of the temperature nearest to it (0, 27 or 70 C), vlevel the level (0 PTAT,
* 1 NTC). Both mux inputs take the level, so that no run switches the mux; rlevel is about the levels'
* source resistance (3 to 10 Mohm), which sets the kick on VTH at the trip.
.param rlevel=5Meg
vtemp ktemp 0 27
vlevel level 0 0
blevel lvl 0 v = v(ktemp) < 13.5 ? (v(level) + v(tlevel) < 0.5 ? {vptat_0} : {vntc_0})
+ : v(ktemp) < 48.5 ? (v(level) + v(tlevel) < 0.5 ? {vptat_27} : {vntc_27})
+ : (v(level) + v(tlevel) < 0.5 ? {vptat_70} : {vntc_70})
rlevel lvl vptat {rlevel}
vsel sel 0 0
biramp 0 vramp i = v(ktemp) < 13.5 ? {iramp_0} : v(ktemp) < 48.5 ? {iramp_27} : {iramp_70}
bicmp 0 icmp i = v(ktemp) < 13.5 ? {icmp_0} : v(ktemp) < 48.5 ? {icmp_27} : {icmp_70}

* BENCH CONTROLS
* DC runs: the ramp node is forced to vs, and an ideal servo holds the comparator's first stage at
* balance (its input minus VTH is the static offset). Transient: the ramp node is forced 10 mV below the
* threshold until 10 ns; it trips, resets and restarts. The level steps to NTC at 4 us, the node is forced
* again from 4.1 to 5.3 us, following VTH while it settles, and trips a second time. The comparator's
* input is switched by altering rinp, rservo and rnin between 1 ohm and 1e15 ohm. In the DC runs the reset
* switch's gate chain is held low through rcmpol, as between trips, whatever the balanced comparator
* drives (at slow_cold, 70 C it drove high in 18 of 40 samples and closed the switch).
vdcmode dcmode 0 1
vs s 0 0.4
vtlevel tlevel 0 pwl(0 0 4u 0 4.001u 1)
vhold hold 0 pwl(0 1 10n 1 11n 0 4.1u 0 4.101u 1 5.3u 1 5.301u 0)
bforce vforce 0 v = v(dcmode) > 0.5 ? v(s) : min(v(lvl), v(vth)) - 10m
bcforce cforce 0 v = v(dcmode) > 0.5 || v(hold) > 0.5 ? 1 : 0
sforce vforce vramp_f cforce 0 swbench
.model swbench sw vt=0.5 vh=0.1 ron=1 roff=1e15
vmeas vramp_f vramp 0
rinp vramp inp 1e15
rcmpo cmpo cmpo_r 1e15
rcmpol cmpo_r 0 1
bservo servo 0 v = v(vth) + max(-0.1, min(0.1, 20*(v(xc.x) - v(xc.d1))))
rservo servo inp 1
* the noise run's input, set to the balance found by the servo
vnin nin 0 0 ac 1
rnin nin inp 1e15

* The break-before-make decode of the mux starts in its PTAT state
.nodeset v(xm.enp)={vdd} v(xm.enn)=0

.control
optran 0 1 1 100n 200u 20u
set wr_singlescale
set wr_vecnames
foreach t 0 27 70
  option temp=$t
  alter vtemp dc=$t
  alter vdcmode dc=1
  alter rinp = 1e15
  alter rservo = 1
  alter rcmpo = 1e15
  alter rcmpol = 1

  * leakage into the reset switch against the ramp node, offset at both levels
  save i(vmeas) v(inp) v(vth)
  dc vs 0.1 0.8 0.1 vlevel 0 1 1
  wrdata model_dc_$t i(vmeas) v(inp) v(vth)
  let tnow = $t
  if tnow = 27
    let vtmp = v(inp)[3]
    set vbalance = $&vtmp
  end

  * trip, reset and restart at both levels
  alter vdcmode dc=0
  alter rservo = 1e15
  alter rinp = 1
  alter rcmpo = 1
  alter rcmpol = 1e15
  save v(vramp) v(lvl) v(vth) v(cmpo) v(xr.rst)
  tran 20n 8.5u
  wrdata model_tran_$t v(vramp) v(lvl) v(vth) v(cmpo) v(xr.rst)
end

* COMPARATOR NOISE AT 27 C, PTAT LEVEL
option temp=27
alter vtemp dc=27
alter vdcmode dc=1
alter vlevel dc=0
alter vnin dc=$vbalance
alter rservo = 1e15
alter rinp = 1e15
alter rnin = 1
alter rcmpo = 1e15
alter rcmpol = 1
delete all
noise v(xc.x) vnin dec 10 10 100meg
setplot previous
wrdata model_noise onoise_spectrum inoise_spectrum
.endc
.end
