"""Block runs of the error model: benches/model_sense.sp and benches/model_loop.sp through ngspice.

The sense run sweeps tacora_sense with its loads from 74 down to -1 C in 5 C steps. The loop run takes the
levels and currents at 0, 27 and 70 C and runs the mux, comparator and ramp alone, one whole period at
each level.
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
LEAK_V = np.round(np.arange(0.1, 0.81, 0.1), 3)   # staircase of the loop run's leakage transient, V
LEAK_READ = (np.arange(len(LEAK_V)) + 1) * 0.5e-6 - 50e-9  # read at the end of each 0.5 us step, s
V_LEAK_SENSE = 0.4                                 # ramp node held by the sense run, V

FIT_AFTER = (0.2e-6, 2.0e-6)     # restart fit after the reset switch opens, s
C_GUESS = 2.3e-12                # ramp node, F: only to size each transient's length
T_DEAD_GUESS = 1.5e-6            # dead time, s: the same

_LOG_ERRORS = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|fatal|can't find|"
                         r"no such vector|unable to", re.IGNORECASE | re.MULTILINE)


def read_columns(path: Path) -> tuple[list[str], np.ndarray]:
    """A wrdata file written with wr_vecnames: its column names and numeric rows (blank lines skipped)."""
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise ModelError(f"{path}:{k}: {len(parts)} fields, expected {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise ModelError(f"{path}:{k}: not a number: {ln.strip()[:60]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: values that are not finite")
    return names, data


def read_table(path: Path, columns: int) -> np.ndarray:
    """A wrdata file with a header line and `columns` numeric columns."""
    names, data = read_columns(path)
    if len(names) != columns:
        raise ModelError(f"{path}: {len(names)} columns, expected {columns}")
    return data


def header_param(header: str, name: str) -> float:
    """The value of the header's one `.param NAME=number` line."""
    found = re.findall(rf"^[ \t]*\.param[ \t]+{name}[ \t]*=[ \t]*(\S+)[ \t]*$", header,
                       re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"header: expected one .param {name} line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise ModelError(f"header: .param {name}={found[0]} is not a plain number") from None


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


def loop_point(tran: np.ndarray, vdd: float, i_ramp: float, leak_v: np.ndarray,
               leak: np.ndarray) -> LoopPoint:
    """Offset, dead time, restart voltage and effective capacitance from one whole period of the loop run:
    the ramp restarts at t_1, the comparator's first stage balances at t_b, and the ramp restarts again at
    t_2. The offset is the ramp node minus the level at t_b."""
    t, v_ramp, level, rst, x, d1 = tran[:, 0], tran[:, 1], tran[:, 2], tran[:, 5], tran[:, 6], tran[:, 7]
    stop = float(t[-1])
    v_th = float(level[-1])
    t_1 = crossing(t, rst, 0.5 * vdd, False, 0.0, stop)
    t_b = crossing(t, x - d1, 0.0, False, t_1 + FIT_AFTER[1], stop)
    t_2 = crossing(t, rst, 0.5 * vdd, False, t_b, stop)
    v_end = float(np.interp(t_b, t, v_ramp))
    slope, v_fit = line_fit(t, v_ramp, t_1 + FIT_AFTER[0], t_1 + FIT_AFTER[1])
    v_0 = v_fit - slope * FIT_AFTER[0]
    if slope <= 0 or not v_0 < v_end:
        raise ModelError(f"the ramp does not rise from its restart ({slope:g} V/s from {v_0:g} V)")
    v = np.linspace(v_0, v_end, 201)
    i_eff = i_ramp - np.interp(v, leak_v, leak)
    if np.any(i_eff <= 0):
        raise ModelError("the reset switch's leakage exceeds the ramp current")
    return LoopPoint(v_os=v_end - v_th, t_d=t_2 - t_b, v_0=v_0,
                     c_eff=(t_b - t_1) / float(np.trapezoid(1.0 / i_eff, v)))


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
    longest = max(C_GUESS * max(np.interp(t, temps, v_ptat), np.interp(t, temps, v_ntc))
                  / np.interp(t, temps, i_held) for t in LOOP_TEMPS)
    values.append(f".param tstop={5e-6 + 1.25 * (longest + T_DEAD_GUESS):.4g}")
    values_file = run_dir / "model_values.inc"
    values_file.write_text("\n".join(values) + "\n")
    run_ngspice(run_dir, "model_loop_run", [header, netlist, values_file, LOOP_DECK])

    leaks, ptat, ntc = [], [], []
    for temp in LOOP_TEMPS:
        i_ramp = float(CubicSpline(temps, i_held)(temp))
        stairs = read_table(run_dir / f"model_leak_{temp}", 3)
        if stairs[-1, 0] < LEAK_READ[-1]:
            raise ModelError(f"model_leak_{temp}: ends at {stairs[-1, 0] * 1e6:.3f} us")
        v_read = np.interp(LEAK_READ, stairs[:, 0], stairs[:, 1])
        if not np.allclose(v_read, LEAK_V, atol=1e-4):
            raise ModelError(f"model_leak_{temp}: the ramp node reads {v_read}, not {LEAK_V}")
        leak = i_ramp + np.interp(LEAK_READ, stairs[:, 0], stairs[:, 2])
        try:
            ptat.append(loop_point(read_table(run_dir / f"model_ptat_{temp}", 8), vdd, i_ramp, LEAK_V, leak))
            ntc.append(loop_point(read_table(run_dir / f"model_ntc_{temp}", 8), vdd, i_ramp, LEAK_V, leak))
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
