* core
* The operating points come from a transient: the core starts from VDDA's ramp and settles, at {vdd}, then at
* 1.08 V and 1.32 V. ngspice's own operating point landed on unsettled states under mismatch at slow_cold
* (doc/failures.md). Each level is read over the last 10 us of its window and must agree with the 10 us
* before it to 0.05 %, or the run prints no figure. Each supply step is followed by 100 us, since the core's
* slowest mode takes about 9 us and the drawn core's wiring makes its kick from the step 8 % (doc/failures.md).
vdda vdda 0 pwl(0 0 10u {vdd} 100u {vdd} 101u 1.08 200u 1.08 201u 1.32 300u 1.32)
xs vdda 0 vdda ten vptat vntc vramp icmp_s itst tacora_sense
.include loads.inc

* the start-up's edge needs the startup bench's step control (trtol=1, steps of at most 20 ns, 1 ns first)
.option trtol=1

.control
save i(vicmp)
tran 10n 300u 0 20n uic
meas tran i_nom avg i(vicmp) from=90u to=100u
meas tran i_nom0 avg i(vicmp) from=80u to=90u
meas tran i_lo avg i(vicmp) from=190u to=200u
meas tran i_lo0 avg i(vicmp) from=180u to=190u
meas tran i_hi avg i(vicmp) from=290u to=300u
meas tran i_hi0 avg i(vicmp) from=280u to=290u
let drift_pct = 100*abs(i_nom/i_nom0 - 1)
let d_lo = 100*abs(i_lo/i_lo0 - 1)
let d_hi = 100*abs(i_hi/i_hi0 - 1)
if d_lo > drift_pct
  let drift_pct = d_lo
end
if d_hi > drift_pct
  let drift_pct = d_hi
end
print drift_pct
if drift_pct < 0.05
  let i_core_na = i_nom*1e9
  print i_core_na
  let i_supply_pct = abs(i_hi - i_lo)/i_nom*100
  print i_supply_pct
else
  echo "core current not settled: no figure"
end
.endc
.end
