* core
* The operating points come from a transient. The deck starts powered down, then EN rises and the core settles
* at {vdd}. EN falls and rises again with VDDA steady, and the supply steps to 1.08 V and then to 1.32 V. Each
* level is read over the last 10 us of its window and must agree with the 10 us before it to 0.05 %, or the run
* prints no figure. ngspice's own operating point of the running core landed on unsettled states under
* mismatch at slow_cold (doc/failures.md), while the holds fix the powered-down one. wake_settle_us is the
* later of the two wakes' times to stay within 0.05 % of the level that ends their window.
vdda vdda 0 pwl(0 {vdd} 271u {vdd} 272u 1.08 351u 1.08 352u 1.32 431u 1.32)
ven en_s 0 pwl(0 0 1u 0 1.01u {vdd} 131u {vdd} 131.01u 0 141u 0 141.01u {vdd} 271u {vdd} 272u 1.08 351u 1.08
+ 352u 1.32)
ren en_s en 1k
xs vdda 0 en ten vptat vntc vramp icmp_s itst tacora_sense
.include loads.inc
.include remote_off.inc

* STEP CONTROL
* The edges are the sources' breakpoints, and the truncation error holds the steps short through the wake's
* start-up, with the startup bench's trtol and chgtol: with trtol alone, 2 of 48 wakes of the drawn core stopped
* with 'timestep too small' (doc/failures.md). Elsewhere steps of 200 ns are enough: a 20 ns limit gave the same
* figures within 0.01 % and 0.3 us.
.option trtol=1 chgtol=1e-16

* POWERED-DOWN START
* The held nodes and the enables, released at t = 0. Without them gmin and source stepping failed, and
* ngspice's transient fallback stopped at its first step at slow_cold (drawn core, 27 C, 1.32 V).
.ic v(xs.enb)={vdd} v(xs.eni)=0 v(xs.g1)=0 v(xs.g34)=0 v(xs.vgd)=0 v(xs.sn)=0 v(xs.vpg)={vdd} v(xs.vcp)={vdd}

.control
save i(vicmp)
* a failed measure keeps the value it had: every one starts at a value that the checks below refuse
foreach name i_w1 i_w10 i_nom i_nom0 i_lo i_lo0 i_hi i_hi0 t_w1 t_w2
  let $name = -1
end
tran 10n 431u 0 200n

* WAKE FROM THE POWERED-DOWN STATE
meas tran i_w1 avg i(vicmp) from=121u to=131u
meas tran i_w10 avg i(vicmp) from=111u to=121u
let e_w1 = abs(i(vicmp)/i_w1 - 1)
meas tran t_w1 when e_w1=5e-4 cross=LAST from=1u to=131u

* WAKE AFTER 10 US OF POWER-DOWN
meas tran i_nom avg i(vicmp) from=261u to=271u
meas tran i_nom0 avg i(vicmp) from=251u to=261u
let e_w2 = abs(i(vicmp)/i_nom - 1)
meas tran t_w2 when e_w2=5e-4 cross=LAST from=141u to=271u

* SUPPLY STEPS
meas tran i_lo avg i(vicmp) from=341u to=351u
meas tran i_lo0 avg i(vicmp) from=331u to=341u
meas tran i_hi avg i(vicmp) from=421u to=431u
meas tran i_hi0 avg i(vicmp) from=411u to=421u

let drift_pct = 100*abs(i_w1/i_w10 - 1)
let d_nom = 100*abs(i_nom/i_nom0 - 1)
let d_lo = 100*abs(i_lo/i_lo0 - 1)
let d_hi = 100*abs(i_hi/i_hi0 - 1)
if d_nom > drift_pct
  let drift_pct = d_nom
end
if d_lo > drift_pct
  let drift_pct = d_lo
end
if d_hi > drift_pct
  let drift_pct = d_hi
end
print drift_pct
let measured = (i_w1 gt 0) & (i_w10 gt 0) & (i_nom gt 0) & (i_nom0 gt 0) & (i_lo gt 0) & (i_lo0 gt 0) & (i_hi gt 0) & (i_hi0 gt 0)
if measured = 0
  echo "a measure is missing: no figure"
else
if drift_pct < 0.05
  let i_core_na = i_nom*1e9
  print i_core_na
  let i_supply_pct = abs(i_hi - i_lo)/i_nom*100
  print i_supply_pct
  if t_w1 > 1u & t_w2 > 141u
    let wake_settle_us = (t_w1 - 1u)*1e6
    if t_w2 - 141u > t_w1 - 1u
      let wake_settle_us = (t_w2 - 141u)*1e6
    end
    print wake_settle_us
  else
    echo "wake time not measured: no figure"
  end
else
  echo "core current not settled: no figure"
end
end
.endc
.end
