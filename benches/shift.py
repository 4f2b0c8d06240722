#!/usr/bin/env python3
"""shift: the whole circuit's reading at 27 C, shifted by the supply and, at the typical corner, by aggressors.

Command bench, one corner a call (signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR).
Runs one conversion at 27 C with the header's `.param vdd` line set to 1.08 and to 1.32 V
(vddd stays the corner's), each the first after a wake-up, as parallel ngspice processes beside the
model's block runs. The readings come from the TICK edge times over the counted periods, as in
convert (shared code: tacora_run.py). The trim that turns the shift into C is the model's at this corner,
through its 0 and 70 C readings (model/blocks.py), with the host's curvature term. Against the slope of two
more whole-circuit conversions at 0 and 70 C, the model's slope differed by 0.08 to 0.21 % at the three
corners (CI run R5). Prints
  mu_v1p08, mu_v1p32, dmu_dt_per_c, count_err_clk, shim_reversals, step_retries, end_stops   (informational)
  shift_c = |T(mu(1.32)) - T(mu(1.08))|, T the host's reading of the model's trim
At the typical corner's nominal run (no mismatch seed), two more runs at 27 C and the corner's supply convert
both sensors in turn, the remote head over its route (benches/whole_turns.inc): a quiet one, and one with
aggressors on the remote wires (benches/whole_aggr.inc, review DR18). They print
  mu2_quiet_t27, mu2_aggr_t27   sensor 2's reading in each (informational)
  coupling2_c = |T(mu2 aggr) - T(mu2 quiet)|, on the same trim
The trim is sensor 1's model: sensor 2 is the same head, and its slope from convert's runs of both sensors at
0 and 70 C was 0.05 % from the model's in CI run R24. These runs are here, not in convert, because signoff
starts shift's typical corner at the start of the spec check and convert's behind the model's 120 runs, and
the run with aggressors is the longest of CI (doc/ci_time.md).
Exits 1 with no figures when any run fails (as convert).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tacora_run as tr  # noqa: E402

VDD_LO, VDD_HI = 1.08, 1.32
T_LO, T_HI = 0, 70


def main() -> str:
    s = tr.setup()
    at27 = tr.set_temp(s.header, 27)
    jobs = {vdd: (lambda vdd=vdd: tr.convert_once(s.run_dir, f"shift_v{vdd:.2f}".replace(".", "p"),
                                                  tr.set_vdd(at27, vdd), s.netlist, s.vvp))
            for vdd in (VDD_LO, VDD_HI)}
    coupling = tr.both_sensors()
    if coupling:
        for name, aggr in (("quiet", False), ("aggr", True)):
            jobs[name] = (lambda name=name, aggr=aggr: tr.convert_once(s.run_dir, f"shift_{name}_t27", at27,
                                                                      s.netlist, s.vvp, turns=True, aggr=aggr))
    jobs["model"] = lambda: tr.model_readings(s, (T_LO, T_HI))
    done = tr.run_parallel(jobs)
    conv = {vdd: done[vdd] for vdd in (VDD_LO, VDD_HI)}
    mu_lo, mu_hi = done["model"]
    mu = {key: c.mu for key, c in conv.items()}
    slope = float(mu_hi - mu_lo) / (T_HI - T_LO)
    if slope == 0:
        raise tr.BenchError("dmu/dT is zero: no temperature slope to scale the shift")
    gain, offset = tr.trim(float(mu_lo), float(mu_hi))
    shift = abs(tr.temperature(mu[VDD_HI], gain, offset) - tr.temperature(mu[VDD_LO], gain, offset))
    runs = list(conv.values()) + ([done["quiet"], done["aggr"]] if coupling else [])
    out = [("mu_v1p08", mu[VDD_LO]), ("mu_v1p32", mu[VDD_HI]), ("dmu_dt_per_c", slope),
           *tr.run_health(runs), ("shift_c", shift)]
    if coupling:
        quiet, aggr = done["quiet"].s2.mu, done["aggr"].s2.mu
        out += [("mu2_quiet_t27", quiet), ("mu2_aggr_t27", aggr),
                ("coupling2_c", abs(tr.temperature(aggr, gain, offset) - tr.temperature(quiet, gain, offset)))]
    return tr.figures(out)


if __name__ == "__main__":
    tr.main_guard(main, "shift")
