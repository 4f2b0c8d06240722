"""Block runs of the error model: benches/model_sense.sp and benches/model_loop.sp through ngspice.

The sense run sweeps tacora_sense with its loads from 74 down to -1 C in 5 C steps. The loop run takes the
levels and currents at 0, 27 and 70 C and runs the mux, comparator and ramp alone around the trip.
"""

from __future__ import annotations

import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from model.tacora_model import Blocks, LoopPoint, ModelError

ROOT = Path(__file__).resolve().parents[1]
SENSE_DECK = ROOT / "benches" / "model_sense.sp"
LOOP_DECK = ROOT / "benches" / "model_loop.sp"
LOOP_TEMPS = (0, 27, 70)
LEAK_V = np.round(np.arange(0.1, 0.81, 0.1), 3)   # vs sweep of the loop run's DC part, V
V_LEAK_SENSE = 0.4                                 # ramp node held by the sense run, V

# transient windows of the loop run, s: PTAT from the start, NTC once the node is released at 5.3 us
WINDOWS = {False: (11e-9, 4.0e-6), True: (5.301e-6, 8.5e-6)}
FIT_AFTER = (0.1e-6, 0.4e-6)     # restart fit, after the reset switch opens
FIT_BEFORE = (0.1e-6, 0.2e-6)    # threshold fit: from the window's start + 0.1 us to the crossing - 0.2 us

_LOG_ERRORS = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|fatal|can't find|"
                         r"no such vector|unable to", re.IGNORECASE | re.MULTILINE)


def read_table(path: Path, columns: int) -> np.ndarray:
    """A wrdata file with a header line and `columns` numeric columns."""
    if not path.is_file():
        raise ModelError(f"{path.name}: not written")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path.name}: no data rows")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != columns:
            raise ModelError(f"{path.name}:{k}: {len(parts)} fields, expected {columns}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise ModelError(f"{path.name}:{k}: not a number: {ln.strip()[:60]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name}: values that are not finite")
    return data


def header_param(header: str, name: str) -> float:
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", header, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"header: expected one .param {name} line, found {len(found)}")
    return float(found[0])


def run_ngspice(run_dir: Path, name: str, includes: list[Path]) -> None:
    """Write NAME.sp, which includes the given files in order, and run it in run_dir on one thread."""
    deck = run_dir / f"{name}.sp"
    deck.write_text(f"* {name}\n" + "".join(f".include {p.resolve()}\n" for p in includes))
    log = run_dir / f"{name}.log"
    with open(log, "w") as out:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out,
                           stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if r.returncode != 0:
        raise ModelError(f"{name}: ngspice exit code {r.returncode}, see {log}")
    bad = _LOG_ERRORS.search(text)
    if bad:
        raise ModelError(f"{name}: ngspice reported '{bad.group(0).strip()}', see {log}")


def crossing(t, x, level: float, rising: bool, after: float, before: float) -> float:
    """First time in (after, before) where x crosses level, linearly interpolated."""
    inside = (t[:-1] >= after) & (t[1:] <= before)
    above = x > level
    if rising:
        hits = np.flatnonzero(inside & ~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(inside & above[:-1] & ~above[1:])
    if len(hits) == 0:
        raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {level:.4f} V "
                         f"between {after * 1e6:.3f} and {before * 1e6:.3f} us")
    k = hits[0]
    return float(t[k] + (level - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k]))


def line_fit(t, x, start: float, stop: float) -> tuple[float, float]:
    """(slope, value at start) of a straight line through x over [start, stop]."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 4:
        raise ModelError(f"fewer than four points between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    slope, value = np.polyfit(t[inside] - start, x[inside], 1)
    return float(slope), float(value)


def loop_point(tran: np.ndarray, ntc: bool, v_os: float, vdd: float, i_ramp: float,
               leak_v: np.ndarray, leak: np.ndarray) -> LoopPoint:
    """Dead time, restart voltage and node capacitance of one trip in the loop run's transient."""
    t, v_ramp, level, rst = tran[:, 0], tran[:, 1], tran[:, 2], tran[:, 5]
    start, stop = WINDOWS[ntc]
    v_th = float(np.interp(start, t, level))
    t_cross = crossing(t, v_ramp, v_th + v_os, True, start, stop)
    t_rel = crossing(t, rst, 0.5 * vdd, False, t_cross, stop)
    if t_rel + FIT_AFTER[1] > stop:
        raise ModelError(f"the ramp restarts at {t_rel * 1e6:.3f} us, too late to fit before "
                         f"{stop * 1e6:.3f} us")
    slope_low, v_0 = line_fit(t, v_ramp, t_rel + FIT_AFTER[0], t_rel + FIT_AFTER[1])
    v_0 -= slope_low * FIT_AFTER[0]
    slope_th, v_fit = line_fit(t, v_ramp, start + FIT_BEFORE[0], t_cross - FIT_BEFORE[1])
    if slope_low <= 0 or slope_th <= 0:
        raise ModelError(f"the ramp does not rise ({slope_low:g}, {slope_th:g} V/s)")
    v_low = v_0 + slope_low * np.mean(FIT_AFTER)
    i_low = i_ramp - float(np.interp(v_low, leak_v, leak))
    i_th = i_ramp - float(np.interp(v_fit, leak_v, leak))
    return LoopPoint(v_os=v_os, t_d=t_rel - t_cross, v_0=v_0,
                     c_low=i_low / slope_low, c_th=i_th / slope_th)


def run_blocks(header: Path, netlist: Path, run_dir: Path) -> Blocks:
    """Both block runs at the header's corner and sample, in run_dir."""
    vdd = header_param(header.read_text(errors="replace"), "vdd")

    # ---- sense run ----
    run_ngspice(run_dir, "model_sense_run", [header, netlist, SENSE_DECK])
    sense = read_table(run_dir / "model_sense.txt", 5)
    temps, v_ptat, v_ntc, i_held, i_cmp = sense[np.argsort(sense[:, 0])].T
    if np.any(i_held <= 0) or np.any(i_cmp <= 0):
        raise ModelError("sense run: a ramp or comparator bias current is not positive")

    # ---- loop run ----
    values = [f"* levels and currents of the sense run at {', '.join(map(str, LOOP_TEMPS))} C"]
    for temp in LOOP_TEMPS:
        vals = {name: float(CubicSpline(temps, y)(temp)) for name, y in
                (("vptat", v_ptat), ("vntc", v_ntc), ("iramp", i_held), ("icmp", i_cmp))}
        values.append(".param " + " ".join(f"{k}_{temp}={v:.9g}" for k, v in vals.items()))
    values_file = run_dir / "model_values.inc"
    values_file.write_text("\n".join(values) + "\n")
    run_ngspice(run_dir, "model_loop_run", [header, netlist, values_file, LOOP_DECK])

    leaks, ptat, ntc = [], [], []
    for temp in LOOP_TEMPS:
        i_ramp = float(CubicSpline(temps, i_held)(temp))
        dc = read_table(run_dir / f"model_dc_{temp}", 4)
        if len(dc) != 2 * len(LEAK_V) or not np.allclose(dc[:len(LEAK_V), 0], LEAK_V):
            raise ModelError(f"model_dc_{temp}: expected the sweep {LEAK_V} at two levels")
        leak = i_ramp + dc[:len(LEAK_V), 1]
        v_os = [float(np.mean(dc[k * len(LEAK_V):(k + 1) * len(LEAK_V), 2]
                              - dc[k * len(LEAK_V):(k + 1) * len(LEAK_V), 3])) for k in (0, 1)]
        tran = read_table(run_dir / f"model_tran_{temp}", 6)
        try:
            ptat.append(loop_point(tran, False, v_os[0], vdd, i_ramp, LEAK_V, leak))
            ntc.append(loop_point(tran, True, v_os[1], vdd, i_ramp, LEAK_V, leak))
        except ModelError as err:
            raise ModelError(f"loop run at {temp} C: {err}") from None
        leaks.append(leak)
    leaks = np.array(leaks)

    # the sense run held the ramp node at 0.4 V, where the switch took part of the source's current
    at_held = [np.interp(V_LEAK_SENSE, LEAK_V, leak) for leak in leaks]
    i_source = i_held + np.polyval(np.polyfit(LOOP_TEMPS, at_held, 2), temps)

    noise = read_table(run_dir / "model_noise", 3)
    if noise[0, 2] <= 0:
        raise ModelError("model_noise: input noise density is not positive")
    return Blocks(temps=temps, v_ptat=v_ptat, v_ntc=v_ntc, i_source=i_source, loop_temps=LOOP_TEMPS,
                  leak_v=LEAK_V, leak=leaks, ptat=tuple(ptat), ntc=tuple(ntc),
                  noise_f=noise[:, 0], noise_out=noise[:, 1], noise_gain=noise[0, 1] / noise[0, 2])
