* pd_current: VDDA current of the analog top in power-down, each block's share
vddd VDDD 0 {vddd}

* ONE VDDA SOURCE A BLOCK
vsense vdda_sense 0 {vdd}
vcmp vdda_cmp 0 {vdd}
vramp vdda_ramp 0 {vdd}
vmux vdda_mux 0 {vdd}
vtmux vdda_tmux 0 {vdd}

* CIRCUIT
* tacora_top (spice/tacora_top.spice) written out, so that each block has its own supply
xsense vdda_sense 0 en_a TEN vptat vntc vramp icmp itst tacora_sense
xmux vdda_mux 0 vptat vntc VPTAT2 VNTC2 sel_a ssel_a vth tacora_mux
xcmp vdda_cmp 0 en_a vramp vth icmp cmpo tacora_cmp
xramp vdda_ramp 0 en_a vramp cmpo tick_a tacora_ramp
xtmux vdda_tmux 0 vptat vntc itst VPTAT2 VNTC2 ITST2 TEN TSEL0 TSEL1 TSEL2 ATEST tacora_tmux
xfp VPTAT2 0 cap_cmim w=36.5u l=36.5u
xfn VNTC2 0 cap_cmim w=36.5u l=36.5u
xbsel sel_a SEL VDDD 0 sg13g2_buf_1
xbssel ssel_a SSEL VDDD 0 sg13g2_buf_1
xben2 EN2 EN2IN VDDD 0 sg13g2_buf_1
xben en_a EN VDDD 0 sg13g2_buf_1
xbtick TICK tick_a VDDD 0 sg13g2_buf_1
xwp vptat 0 cparasitic c=30f
xwn vntc 0 cparasitic c=30f
xwt vth 0 cparasitic c=15f
xwr vramp 0 cparasitic c=20f
xwi icmp 0 cparasitic c=10f
xwc cmpo 0 cparasitic c=10f
xwk tick_a 0 cparasitic c=15f
xws sel_a 0 cparasitic c=15f
xwss ssel_a 0 cparasitic c=15f
xwe en_a 0 cparasitic c=20f
xwx itst 0 cparasitic c=20f

* PINS
* EN falls at 20 us with a 2 ns edge through 1 kohm, as the sequencer's output drives it. SEL at PTAT,
* test mode off, TICK into one kit buffer, the tester's load on ATEST.
ven en_s 0 pwl(0 {vddd} 20u {vddd} 20.002u 0)
ren en_s EN 1k
rsel SEL 0 10k
rssel SSEL 0 10k
rts2 TSEL2 0 10k
ren2 EN2IN 0 10k
rten TEN 0 10k
rts0 TSEL0 0 10k
rts1 TSEL1 0 10k
xtickb tick_b TICK VDDD 0 sg13g2_buf_1
cat ATEST 0 10p
rat ATEST 0 10g
* the remote head, powered down with Tacora: its levels near VSS, ITST2 cut
rp2 VPTAT2 0 1g
rn2 VNTC2 0 1g
ri2 ITST2 0 1g

* START
* The ramp starts from 0 V, so that the comparator's first stage is not left at its balance: from a free
* operating point ngspice found the ramp node on the threshold and the transient stayed there (fast_hot).
* The decoders start as in the testmux bench.
.ic v(vramp)=0
.nodeset v(xmux.enp)={vdd} v(xmux.enn)=0 v(xtmux.gp)={vdd} v(xtmux.gn)={vdd} v(xtmux.gi)={vdd}
.nodeset v(xtmux.gp2)={vdd} v(xtmux.gn2)={vdd} v(xtmux.gi2)={vdd}
.option trtol=1 chgtol=1e-16
.csparam vsupply={vdd}

* WINDOWS
* The ramp must have run before EN falls, and in power-down sit at VSS with RST high. Each share is read
* over 600 to 700 us, 580 us after EN falls, and must agree with its value over 500 to 600 us within 1 %
* or 5 pA, or the run prints no pd_current_na. The core's held nodes settle slowest at slow_cold: read
* 200 us earlier, its share still fell 5.5 pA in 100 us.
.control
* ngspice's transient operating point in 10 ns steps, as in the sense and startup decks: at slow_cold, 0 C
* gmin and source stepping fail, and in the configuration's 100 ns steps the fallback stopped on 'timestep too
* small' with the ramp's pull-up fault planted
optran 1 1 1 10n 300u 20u
save i(vsense) i(vcmp) i(vramp) i(vmux) i(vtmux) v(vramp) v(xramp.rst) v(tick_a)
tran 0.1u 700u 0 2u
let ok = 1

* STATES
let ramp_run = -1
let ramp_pd = -1
let rst_pd = -1
let tick_pd = -1
meas tran ramp_run find v(vramp) at=19u
meas tran ramp_pd max v(vramp) from=300u to=700u
meas tran rst_pd min v(xramp.rst) from=300u to=700u
meas tran tick_pd min v(tick_a) from=300u to=700u
if ramp_run = -1 | ramp_pd = -1 | rst_pd = -1 | tick_pd = -1
  echo "pd_current: a state measure is missing"
  let ok = 0
else
  if ramp_run < 0.05
    echo "pd_current: the ramp was not running before power-down"
    let ok = 0
  end
  if ramp_pd > 5m | rst_pd < 0.9*vsupply | tick_pd < 0.9*vsupply
    echo "pd_current: the ramp is not held in power-down"
    let ok = 0
  end
end

* SHARES
foreach block sense cmp ramp mux tmux
  let pd_$block = -1
  let early_$block = -1
  meas tran pd_$block avg i(v$block) from=600u to=700u
  meas tran early_$block avg i(v$block) from=500u to=600u
  if pd_$block = -1 | early_$block = -1
    echo "pd_current: no measure of the $block share"
    let ok = 0
  else
    let pd_{$block}_na = -pd_$block*1e9
    print pd_{$block}_na
    let drift = abs(pd_$block - early_$block)
    if drift > 0.01*abs(pd_$block) & drift > 5e-12
      echo "pd_current: the $block share is not settled"
      let ok = 0
    end
  end
end

if ok = 1
  let pd_current_na = pd_sense_na + pd_cmp_na + pd_ramp_na + pd_mux_na + pd_tmux_na
  print pd_current_na
end
.endc
.end
