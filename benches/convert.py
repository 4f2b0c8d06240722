#!/usr/bin/env python3
"""convert: the whole circuit with its sequencer at 0, 27 and 70 C, one conversion each.

Command bench, one corner a call (signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR).
Each run is the corner's header with its .temp line replaced, and its conversion is the first after a
wake-up; the reading comes from the TICK edge times over the periods the sequencer counted (review
DR7), trimmed at two points on this corner's own 0 and 70 C readings. The runs and the model's
block runs go as parallel ngspice processes, one thread and one folder each. Prints `name = number` lines:
  span_p_us_tT, span_n_us_tT, n_ptat_tT, n_ntc_tT, mu_tT   per temperature T (informational)
  count_err_clk  largest |count - span x 4 MHz| over phases and temperatures
  shim_reversals, step_retries, end_stops   time reversals of the Icarus shim, runs repeated after ngspice
                 stopped with 'timestep too small', and runs kept that it stopped at their last result
                 (tacora_run.convert_once; informational)
  trim_err_c     |T(27) - 27|, T the host's reading after the trim and its curvature term
  idda_ua        mean VDDA current over the counted phases of the 27 C run (sensor 1's; with both
                 sensors core 2 is awake through its NTC phase)
  period_p_us, period_n_us   one PTAT and one NTC period at 27 C
  mu_model_tT    the model's reading from its block runs at this corner (model/blocks.py)
  model_err_c    largest |T(mu_model) - T(mu)| at 0, 27 and 70 C, T the host's reading of this trim
At the typical corner's nominal run (no mismatch seed) every run converts both sensors in turn, the remote
head over its route (benches/whole_turns.inc). These runs also print:
  mu2_tT         sensor 2's reading per temperature T (informational)
  trim_err2_c    sensor 2's |T(27) - 27| after its own trim on its 0 and 70 C readings
  idda2_ua       mean VDDA current over sensor 2's counted phases at 27 C, core 2 included
The run with aggressors on sensor 2's wires (review DR18) is the shift bench's, at the same corner.
Every other corner and sample converts sensor 1 alone, the remote head powered down.
Exits 1 with no figures when a run fails, a count is more than one clock from its edge
interval, or valid is low after the conversion, or, with both sensors, sensor 2's tagged result is missing.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tacora_run as tr  # noqa: E402

TEMPS = (0, 27, 70)


def main() -> str:
    s = tr.setup()
    turns = tr.both_sensors()
    jobs = {temp: (lambda temp=temp: tr.convert_once(s.run_dir, f"convert_t{temp}",
                                                     tr.set_temp(s.header, temp), s.netlist, s.vvp,
                                                     turns=turns))
            for temp in TEMPS}
    jobs["model"] = lambda: tr.model_readings(s, TEMPS)
    done = tr.run_parallel(jobs)
    conv = {temp: done[temp] for temp in TEMPS}
    a, b = tr.trim(conv[0].mu, conv[70].mu)
    out = []
    for temp in TEMPS:
        c = conv[temp]
        out += [(f"span_p_us_t{temp}", c.span_p * 1e6), (f"span_n_us_t{temp}", c.span_n * 1e6),
                (f"n_ptat_t{temp}", c.n_ptat), (f"n_ntc_t{temp}", c.n_ntc),
                (f"mu_t{temp}", c.mu)]
    out += tr.run_health(conv.values())
    out += [("trim_err_c", abs(tr.temperature(conv[27].mu, a, b) - 27.0)),
            ("idda_ua", conv[27].idda * 1e6),
            ("period_p_us", conv[27].span_p / tr.PERIODS * 1e6),
            ("period_n_us", conv[27].span_n / tr.PERIODS * 1e6)]

    mu_model = done["model"]
    out += [(f"mu_model_t{temp}", float(m)) for temp, m in zip(TEMPS, mu_model)]
    out += [("model_err_c", max(abs(tr.temperature(float(m), a, b) - tr.temperature(conv[temp].mu, a, b))
                                      for temp, m in zip(TEMPS, mu_model)))]
    if turns:
        s2 = {temp: conv[temp].s2 for temp in TEMPS}
        a2, b2 = tr.trim(s2[0].mu, s2[70].mu)
        out += [(f"mu2_t{temp}", s2[temp].mu) for temp in TEMPS]
        out += [("trim_err2_c", abs(tr.temperature(s2[27].mu, a2, b2) - 27.0)),
                ("idda2_ua", s2[27].idda * 1e6)]
    return tr.figures(out)


if __name__ == "__main__":
    tr.main_guard(main, "convert")
