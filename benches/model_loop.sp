* model_loop: comparator and ramp, one whole period at each level at 0, 27 and 70 C, for the error model
vdda vdda 0 {vdd}
* The mux's PTAT path onto VTH, its gate low and its hold line high, with the other three paths off: the run
* never switches the mux, and its paths alone load the levels and VTH as the whole mux does (benches/loads.inc)
xm vdda 0 vptat vptat 0 0 vth 0 vdda vdda vdda vdda 0 0 0 tacora_mux_paths
xc vdda 0 vdda inp vth icmp cmpo tacora_cmp
xr vdda 0 vdda vramp cmpo_r tick tacora_ramp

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
blevel lvl 0 v = v(ktemp) < 13.5 ? (v(level) < 0.5 ? {vptat_0} : {vntc_0})
+ : v(ktemp) < 48.5 ? (v(level) < 0.5 ? {vptat_27} : {vntc_27})
+ : (v(level) < 0.5 ? {vptat_70} : {vntc_70})
rlevel lvl vptat {rlevel}
biramp 0 vramp i = v(ktemp) < 13.5 ? {iramp_0} : v(ktemp) < 48.5 ? {iramp_27} : {iramp_70}
bicmp 0 icmp i = v(ktemp) < 13.5 ? {icmp_0} : v(ktemp) < 48.5 ? {icmp_27} : {icmp_70}

* BENCH CONTROLS
* Leakage run (dcmode = 1): the ramp node is forced to vs, a staircase of 0.1 to 0.8 V in 0.5 us steps, the
* comparator's input held 50 mV below VTH and the reset switch's gate chain held low through rcmpol, as
* between trips. It is a transient because a DC sweep's operating point failed at 0 C in a slow_cold sample. Transient (dcmode = 0): the ramp
* node is forced 10 mV below the trip point until 10 ns; it trips, resets, runs one whole period, and trips
* again. The offset is the ramp node minus the level where the first stage balances (X = D1) on the ramp.
* The comparator's input is switched by altering rinp, rinl and rnin between 1 ohm and 1e15 ohm.
vdcmode dcmode 0 1
vs s 0 pwl(0 0.1 0.5u 0.1 0.51u 0.2 1u 0.2 1.01u 0.3 1.5u 0.3 1.51u 0.4 2u 0.4 2.01u 0.5 2.5u 0.5 2.51u 0.6 3u 0.6 3.01u 0.7 3.5u 0.7 3.51u 0.8)
vhold hold 0 pwl(0 1 10n 1 11n 0)
vofs ofs 0 -15m
bforce vforce 0 v = v(dcmode) > 0.5 ? v(s) : min(v(lvl), v(vth)) + v(ofs) - 10m
bcforce cforce 0 v = v(dcmode) > 0.5 || v(hold) > 0.5 ? 1 : 0
sforce vforce vramp_f cforce 0 swbench
.model swbench sw vt=0.5 vh=0.1 ron=1 roff=1e15
vmeas vramp_f vramp 0
rinp vramp inp 1e15
binl inl 0 v = v(vth) - 50m
rinl inl inp 1
rcmpo cmpo cmpo_r 1e15
rcmpol cmpo_r 0 1
* the noise run's input, at the balance found on the ramp at 27 C
vnin nin 0 0 ac 1
rnin nin inp 1e15

* The levels start near their values. With the default chgtol, ngspice cut its step to 1e-20 s at a trip at
* slow_cold (node vptat), as in the startup bench, and with the default trtol at a trip of fast_hot sample 35.
* With the whole four-input mux, decode included, slow_cold sample 3 ran on without end at its first trip at
* 0 C, and with vntol=1e-7 sample 22 stopped at its own (doc/failures.md).
.nodeset v(vptat)={vptat_27} v(vth)={vptat_27}
.option chgtol=1e-16 trtol=1 vntol=1e-7
.csparam tstop={tstop}

.control
optran 0 1 1 100n 200u 20u
set wr_singlescale
set wr_vecnames
set tstop = $&tstop
foreach t 0 27 70
  option temp=$t
  alter vtemp dc=$t

  * one whole period at each level; the forced start lies 25 mV below the level
  alter vdcmode dc=0
  alter rinl = 1e15
  alter rinp = 1
  alter rcmpo = 1
  alter rcmpol = 1e15
  save v(vramp) v(lvl) v(vth) v(cmpo) v(xr.rst) v(xc.x) v(xc.d1)
  alter vlevel dc=0
  tran 200n $tstop
  wrdata model_ptat_$t v(vramp) v(lvl) v(vth) v(cmpo) v(xr.rst) v(xc.x) v(xc.d1)
  let tnow = $t
  if tnow = 27
    meas tran vbalance FIND v(vramp) WHEN v(xc.x)=v(xc.d1) FALL=LAST
    set vnoise = $&vbalance
  end
  alter vlevel dc=1
  tran 200n $tstop
  wrdata model_ntc_$t v(vramp) v(lvl) v(vth) v(cmpo) v(xr.rst) v(xc.x) v(xc.d1)
  alter vlevel dc=0

  * leakage into the reset switch against the ramp node
  alter vdcmode dc=1
  alter rinp = 1e15
  alter rinl = 1
  alter rcmpo = 1e15
  alter rcmpol = 1
  save i(vmeas) v(vramp)
  tran 50n 4u
  wrdata model_leak_$t v(vramp) i(vmeas)
end

* COMPARATOR NOISE AT 27 C, PTAT LEVEL
option temp=27
alter vtemp dc=27
alter vdcmode dc=1
alter vlevel dc=0
alter vnin dc=$vnoise
alter rinp = 1e15
alter rinl = 1e15
alter rnin = 1
alter rcmpo = 1e15
alter rcmpol = 1
delete all
noise v(xc.x) vnin dec 10 10 100meg
setplot previous
wrdata model_noise onoise_spectrum inoise_spectrum
.endc
.end
