"""Shared code of the command benches convert and shift: runs of benches/whole.sp, read and checked.

The reading is formed from the TICK edge times over the periods the sequencer counted (review DR7), with
the model's mu (model/tacora_model.py). Each run starts powered down and wakes through the sequencer, and
its conversion is the first after the wake-up. A count more than one clock from its edge interval, a tick
counted before the wake-up wait has passed, or valid low at the end, fails the run.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import tacora_model as tm  # noqa: E402
from model import blocks as model_blocks  # noqa: E402

# ---- constants of the reading and of the run ----
F_CLK = tm.F_CLK    # sequencer clock, Hz
PERIODS = 4         # tick periods counted per phase (the vvp is built with this value)
SETTLE = 1          # tick periods discarded after each SEL change and after reset
COUNT_TOL = 1.0     # largest |count - span * F_CLK| accepted, clocks
T_MAX = 40e-9       # largest time step of sensor 1 alone. ngspice stops with 'timestep too small' at some
                    # of the sequencer's SEL and valid edges at 20 ns as at 40 ns; a stop at the run's last
                    # result keeps the run, and a run that stops earlier is repeated (convert_once)
T_MAX_RETRY = 20e-9  # the third try's largest step, after two stops (doc/failures.md)
# Both sensors in turn keep the 20 ns of CI run R24 and the default solver: at 40 ns with KLU the run at tt,
# 27 C stopped at sensor 2's SEL edge with chgtol and without it (doc/ci_time.md)
T_MAX_TURNS = 20e-9
T_MAX_TURNS_RETRY = 10e-9
# A run of both sensors at these temperatures, C, starts without chgtol and repeats with it: at 0 C chgtol
# stopped ngspice at sensor 1's SEL edge (452.126 us, at the powered-down remote head's PTAT wire) in CI runs
# R24, R27 and R29, and the repeat without it went through; at 70 C the run without it went through with
# 75,582 time points against 92,598, to the same readings in six digits (trial runs, doc/ci_time.md). At 27 C
# it stopped at sensor 2's SEL edge without chgtol
TURNS_PLAIN_FIRST = (0, 70)
KLU = ".option klu\n"  # sensor 1 alone: 13 % faster than ngspice's default sparse solver on this top, to
                        # the same counts and spans within 0.1 ns (doc/ci_time.md)
# Runs of sensor 1 alone run at this niceness, so that on a busy machine they yield the CPU to the runs of
# both sensors, the longest of CI (doc/ci_time.md); the figures do not depend on it
NICE_ONE = 10
LOGIC_TOL = 2.5e-6  # SEL or valid must follow its counted tick within this (10 clocks), s
EDGE_TOL = 5e-9     # the logic sees TICK through a kit buffer and a bridge, a few ns after the analog edge

DECK = ROOT / "benches" / "whole.sp"
ONE = ROOT / "benches" / "whole_one.inc"       # sensor 1 alone, the remote head powered down
TURNS = ROOT / "benches" / "whole_turns.inc"   # both sensors in turn, the remote head over its route
AGGR = ROOT / "benches" / "whole_aggr.inc"     # aggressors on the remote wires (review DR18)
ROUTE = ROOT / "benches" / "route.inc"
T_STOP = {False: 2e-3, True: 3.5e-3}           # the run's end at the latest, s: one sensor, two in turn
# The aggressors' first edge, s: before core 2 wakes (416.1 us at tt, 27 C in CI run R24), so that they act
# through its wake-up and sensor 2's conversion, and on the grid of edges they had from 0.1 us;
# convert_once fails a run in which core 2 woke first
AGGR_START = 350.1e-6
TOP = ROOT / "spice" / "tacora_top.spice"
RTL = ROOT / "rtl" / "tacora_seq.sv"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
VVP_NAME = f"tacora_seq_p{PERIODS}.vvp"
IMAGE = "tacora_seq.vvp"                     # the image's name in a run folder, as the deck loads it

# count buses in the logic's record, MSB first
NP_BITS = [f"d_np{b}" for b in range(15, -1, -1)]
NN_BITS = [f"d_nn{b}" for b in range(15, -1, -1)]


class BenchError(Exception):
    """A run failed, or a figure could not be formed: the command exits non-zero."""


# ---------------------------------------------------------------- environment and header

def env_file(name: str) -> Path:
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"environment variable {name} is not set")
    p = Path(val)
    if not p.is_file():
        raise BenchError(f"{name} = {val}: no such file")
    return p


def env_dir(name: str) -> Path:
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"environment variable {name} is not set")
    p = Path(val)
    p.mkdir(parents=True, exist_ok=True)
    return p


_TEMP_RE = re.compile(r"^[ \t]*\.temp\b.*$", re.IGNORECASE | re.MULTILINE)


def _param_re(name: str) -> re.Pattern:
    return re.compile(rf"^[ \t]*\.param[ \t]+{name}[ \t]*=[ \t]*(\S+)[ \t]*$",
                      re.IGNORECASE | re.MULTILINE)


def _replace_one(text: str, pattern: re.Pattern, line: str, what: str) -> str:
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"header: expected one {what} line, found {len(found)}")
    return pattern.sub(line, text)


def set_temp(header: str, temp_c: float) -> str:
    """The header with its .temp line replaced."""
    return _replace_one(header, _TEMP_RE, f".temp {temp_c:g}", ".temp")


def header_temp(header: str) -> float:
    """The temperature of the header's one .temp line, C."""
    found = _TEMP_RE.findall(header)
    if len(found) != 1:
        raise BenchError(f"header: expected one .temp line, found {len(found)}")
    try:
        return float(found[0].split()[1])
    except (IndexError, ValueError):
        raise BenchError(f"header: no temperature in '{found[0].strip()}'") from None


def set_vdd(header: str, vdd: float) -> str:
    """The header with its `.param vdd=` line replaced (vddd is left as the corner's)."""
    return _replace_one(header, _param_re("vdd"), f".param vdd={vdd:g}", ".param vdd")


def header_param(header: str, name: str) -> float:
    try:
        return model_blocks.header_param(header, name)
    except tm.ModelError as err:
        raise BenchError(str(err)) from None


def rtl_param(name: str, path: Path = RTL) -> int:
    """A sequencer parameter's default value, as the cosim wrapper builds it."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    found = re.findall(rf"^\s*parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{path}: expected one parameter {name}, found {len(found)}")
    return int(found[0])


# ---------------------------------------------------------------- deck

RETRY_OPTIONS = ".option chgtol=1e-16\n"   # the retry after a stop on 'timestep too small'

RUN_INC = """\
* {name}: values of this run, written by benches/tacora_run.py for benches/whole.sp
{header}
{solver}.include {netlist}
.include {top}
{stdcell}
{options}.param tmax={t_max!r}
.param tstop={t_stop!r}
{aggr}{sensors}"""


def stdcell_include(*texts: str) -> str:
    """Include the kit's standard cells unless the netlist or the top already does."""
    for t in texts:
        if re.search(r"sg13g2_stdcell\.spice|^\s*\.subckt\s+sg13g2_buf_1\b", t,
                     re.IGNORECASE | re.MULTILINE):
            return "* kit standard cells: included by the netlist or the top"
    return f".include {STDCELL}"


def write_run(folder: Path, name: str, header: str, netlist: Path, vvp: Path,
              t_max: float = None, options: str = "", turns: bool = False, aggr: bool = False) -> Path:
    """The run folder: benches/whole.sp as run.sp, its run.inc and the sequencer image.

    turns: both sensors converted in turn, the remote head over its route; aggr: with the aggressors."""
    if aggr and not turns:
        raise BenchError("the aggressors act on the remote head's wires: a coupling run converts both sensors")
    files = [TURNS, ROUTE] + ([AGGR] if aggr else []) if turns else [ONE]
    for f in (DECK, TOP, vvp, *files):
        if not f.is_file():
            raise BenchError(f"{f}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("run.txt", "run.vcd", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    stdcell = stdcell_include(netlist.read_text(errors="replace"),
                              TOP.read_text(errors="replace"))
    (folder / "run.inc").write_text(RUN_INC.format(
        name=name, header=header.rstrip("\n"), netlist=netlist.resolve(), top=TOP.resolve(),
        stdcell=stdcell, options=options, t_max=t_max or (T_MAX_TURNS if turns else T_MAX),
        t_stop=T_STOP[turns], solver="" if turns else KLU,
        aggr=f".param aggr_start={AGGR_START!r}\n" if aggr else "",
        sensors="".join(f".include {f.resolve()}\n" for f in files)))
    shutil.copyfile(vvp, folder / IMAGE)
    deck = folder / "run.sp"
    shutil.copyfile(DECK, deck)
    return deck


# ---------------------------------------------------------------- build and run

def build_vvp(run_dir: Path) -> Path:
    """Compile the sequencer into the run folder with mk/rtl.mk (no shared build state)."""
    out = run_dir / "rtl"
    vvp = out / VVP_NAME
    cmd = ["make", "-s", "-C", str(ROOT), "-f", "mk/rtl.mk",
           f"RTL_BUILD={out.resolve()}", f"RTL_PERIODS={PERIODS}", "rtl"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not vvp.is_file():
        raise BenchError(f"building {vvp} failed:\n{r.stdout}{r.stderr}")
    return vvp


_STOP_LINES = r"timestep too small|simulation\(s\) aborted"    # what ngspice prints when it stops a run
_LOG_ERRORS = re.compile(r"(^|\s)(error|fatal)\b|" + _STOP_LINES +
                         r"|unable to open|mismatched xspice/co-simulator|can't find",
                         re.IGNORECASE)
# ngspice's Icarus shim prints this when the analog solver rejects a step after the logic has run ahead
# of it; the logic is not rolled back. It is counted, not fatal: what it could spoil, the sequencer's counts,
# is checked against the TICK edge intervals in every run (one clock at most, or the run fails).
_SHIM_REVERSAL = re.compile(r"^Error: time reversal \([^)]*\) in Icarus Shim VPI!$")


def log_problems(text: str) -> tuple[int, list[str]]:
    """(time reversals of the Icarus shim, lines that make the run worthless) in an ngspice log."""
    lines = [ln.strip() for ln in text.splitlines()]
    reversals = sum(bool(_SHIM_REVERSAL.match(ln)) for ln in lines)
    bad = [ln for ln in lines if _LOG_ERRORS.search(ln) and not _SHIM_REVERSAL.match(ln)]
    return reversals, bad


def run_ngspice(deck: Path, nice: int = 0) -> int:
    """ngspice -b in the deck's folder, one thread, raised by nice in niceness; log to NAME.log. Fails on
    rc or an error line.

    Returns how many times the Icarus shim reported a time reversal."""
    log = deck.with_suffix(".log")
    label = f"{deck.parent.name}/{deck.name}"
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                           stdout=f, stderr=subprocess.STDOUT,
                           preexec_fn=(lambda: os.nice(nice)) if nice else None)
    reversals, bad = log_problems(log.read_text(errors="replace"))
    if r.returncode != 0:
        raise BenchError(f"{label}: ngspice exit code {r.returncode}, see {log}")
    if bad:
        raise BenchError(f"{label}: ngspice reported: {bad[0]} (see {log})")
    return reversals


# ---------------------------------------------------------------- reading the outputs

def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """A wrdata file written with wr_singlescale and wr_vecnames: column name -> values."""
    try:
        names, data = model_blocks.read_columns(path)
    except tm.ModelError as err:
        raise BenchError(str(err)) from None
    if len(data) < 2:
        raise BenchError(f"{path}: fewer than two data rows")
    return {n.lower(): data[:, j] for j, n in enumerate(names)}


def read_vcd(path: Path) -> dict[str, list[tuple[float, str]]]:
    """Scalar value changes of a VCD file: node -> [(time in s, '0'|'1'|'x'|'z'), ...]."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    scale = None
    ids: dict[str, str] = {}
    changes: dict[str, list[tuple[float, str]]] = {}
    t = 0.0
    text = path.read_text(errors="replace")
    m = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not m:
        raise BenchError(f"{path}: no $timescale")
    scale = int(m.group(1)) * units[m.group(2)]
    for m in re.finditer(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        ids[m.group(1)] = m.group(2).lower()
        changes[m.group(2).lower()] = []
    body = text.split("$enddefinitions", 1)
    if len(body) != 2 or not ids:
        raise BenchError(f"{path}: no variables")
    for tok in body[1].split():
        if tok.startswith("#"):
            try:
                t = int(tok[1:]) * scale
            except ValueError:
                raise BenchError(f"{path}: bad time {tok}") from None
        elif tok[0] in "01xzXZ" and tok[1:] in ids:
            changes[ids[tok[1:]]].append((t, tok[0].lower()))
        elif tok.startswith("$") or tok == "$end":
            continue
        else:
            raise BenchError(f"{path}: unexpected token {tok[:20]}")
    return changes


def bit_at(changes: list[tuple[float, str]], t: float) -> str:
    """Value of one node after all its changes at or before t."""
    v = "x"
    for tc, val in changes:
        if tc <= t:
            v = val
        else:
            break
    return v


def bus_at(vcd: dict, names: list[str], t: float) -> int:
    """Unsigned value of a bus (names MSB first) at t; an unknown bit fails."""
    value = 0
    for n in names:
        if n not in vcd:
            raise BenchError(f"VCD: no node {n}")
        b = bit_at(vcd[n], t)
        if b not in "01":
            raise BenchError(f"VCD: {n} is {b} at {t * 1e6:.3f} us")
        value = 2 * value + int(b)
    return value


def first_rise(changes: list[tuple[float, str]]) -> float | None:
    prev = "x"
    for t, v in changes:
        if v == "1" and prev != "1":
            return t
        prev = v
    return None


def crossings(t: np.ndarray, x: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Times where x crosses level (rising or falling), linearly interpolated."""
    above = x > level
    if rising:
        k = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        k = np.nonzero(above[:-1] & ~above[1:])[0]
    x0, x1 = x[k], x[k + 1]
    return t[k] + (level - x0) * (t[k + 1] - t[k]) / (x1 - x0)


def mean_over(t: np.ndarray, y: np.ndarray, windows: list[tuple[float, float]]) -> float:
    """Time average of y over the union of windows (trapezoidal, interpolated ends)."""
    total, length = 0.0, 0.0
    for a, b in windows:
        if not (t[0] <= a < b <= t[-1]):
            raise BenchError(f"window {a * 1e6:.3f}..{b * 1e6:.3f} us outside the data")
        inside = (t > a) & (t < b)
        tt = np.concatenate(([a], t[inside], [b]))
        yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
        total += float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))
        length += b - a
    return total / length


# ---------------------------------------------------------------- one conversion

@dataclass
class Waves:
    """What one run recorded: analog time points and the sequencer's digital outputs."""
    t: np.ndarray
    tick: np.ndarray
    sel: np.ndarray
    rst: np.ndarray
    idda: np.ndarray                   # VDDA supply current, A, positive when drawn
    vcd: dict = field(default_factory=dict)


@dataclass
class Conversion:
    span_p: float                      # s, TICK edge interval over the counted PTAT periods
    span_n: float                      # s, same for NTC
    n_ptat: int
    n_ntc: int
    idda: float                        # A, mean over the counted phases
    edges_p: tuple[float, float]
    edges_n: tuple[float, float]
    t_en: float = 0.0                  # s, rise of this sensor's core enable (en_a, or en2_a for sensor 2)
    t_wake: float = 0.0                # s, rise of en_a plus the wake-up wait
    t_read: float = 0.0                # s, the edge at which the counts were read (valid or the sensor tag)
    t_data: float = 0.0                # s, the last time point of the run's data (convert_once)
    reversals: int = 0                 # time reversals the Icarus shim reported in the run
    retries: int = 0                   # runs repeated after 'timestep too small' (convert_once)
    end_stops: int = 0                 # runs kept that stopped at their last result (convert_once)
    s2: "Conversion | None" = None     # sensor 2's conversion, in a run of both sensors in turn

    @property
    def err_p(self) -> float:
        return abs(self.n_ptat - self.span_p * F_CLK)

    @property
    def err_n(self) -> float:
        return abs(self.n_ntc - self.span_n * F_CLK)

    @property
    def count_err(self) -> float:
        return max(self.err_p, self.err_n)

    @property
    def mu(self) -> float:
        return reading(self.span_p, self.span_n)


def read_waves(txt: Path, vcd: Path) -> Waves:
    d = read_wrdata(txt)
    for key in ("time", "v(tick)", "v(sel)", "v(rst_b)", "i(vdda)"):
        if key not in d:
            raise BenchError(f"{txt}: no column {key}")
    return Waves(t=d["time"], tick=d["v(tick)"], sel=d["v(sel)"], rst=d["v(rst_b)"],
                 idda=-d["i(vdda)"], vcd=read_vcd(vcd))


def tick_before(ticks: np.ndarray, before: float, what: str, label: str) -> int:
    """Index of the last TICK edge before a logic edge at `before` (SEL, valid or the sensor tag), which
    must follow it within LOGIC_TOL."""
    k = np.nonzero(ticks < before)[0]
    if len(k) == 0 or not before - ticks[k[-1]] < LOGIC_TOL:
        raise BenchError(f"{label}: {what} rose at {before * 1e6:.3f} us, not just after a TICK edge")
    return int(k[-1])


def analyse(w: Waves, vddd: float, wake: int, label: str = "run") -> Conversion:
    """Find the periods the sequencer counted after the wake-up, form the spans and check the counts.

    The counted ticks are found back from SEL and valid, which rise just after the last tick of each
    phase. The PTAT span must start at the first tick after en_a + wake clocks, and the NTC span must take
    its settle tick right after the PTAT span's last tick."""
    half = 0.5 * vddd
    ticks = crossings(w.t, w.tick, half, rising=True)
    rst_up = crossings(w.t, w.rst, half, rising=True)
    sel_up = crossings(w.t, w.sel, half, rising=True)
    if len(rst_up) == 0:
        raise BenchError(f"{label}: rst_n never released")
    t_rst = rst_up[0]

    # wake-up
    for node in ("d_en_a", "d_valid"):
        if node not in w.vcd:
            raise BenchError(f"{label}: no {node} in the logic's record")
    if any(v == "1" for t, v in w.vcd["d_en_a"] if t <= t_rst):
        raise BenchError(f"{label}: en_a high before rst_n was released")
    t_en = first_rise(w.vcd["d_en_a"])
    if t_en is None:
        raise BenchError(f"{label}: en_a never rose")
    if any(v != "1" for t, v in w.vcd["d_en_a"] if t > t_en):
        raise BenchError(f"{label}: en_a fell after the wake-up")
    t_wake = t_en + wake / F_CLK

    t_valid = first_rise(w.vcd["d_valid"])
    if t_valid is None:
        raise BenchError(f"{label}: valid low after the run ({len(ticks)} TICK edges, "
                         f"{len(sel_up)} SEL rises): no conversion")

    def last_tick(before: float, what: str) -> int:
        return tick_before(ticks, before, what, label)

    def span_start(last: int, phase: str) -> int:
        first = last - PERIODS
        if first < 0:
            raise BenchError(f"{label}: {last + 1} TICK edges up to the {phase} phase's end, "
                             f"{PERIODS + 1} needed")
        return first

    # PTAT phase
    sel_after = sel_up[sel_up > t_rst]
    if len(sel_after) == 0:
        raise BenchError(f"{label}: SEL never rose")
    t_sel = float(sel_after[0])
    ip1 = last_tick(t_sel, "SEL")
    ip0 = span_start(ip1, "PTAT")
    p0, p1 = float(ticks[ip0]), float(ticks[ip1])
    if p0 < t_wake - EDGE_TOL:
        raise BenchError(f"{label}: the PTAT span starts at a tick at {p0 * 1e6:.3f} us, before the "
                         f"wake-up wait ends at {t_wake * 1e6:.3f} us")
    if ip0 > 0 and ticks[ip0 - 1] > t_wake + EDGE_TOL:
        raise BenchError(f"{label}: the PTAT span starts at {p0 * 1e6:.3f} us, not at the first tick "
                         f"after the wake-up wait ({ticks[ip0 - 1] * 1e6:.3f} us)")

    # NTC phase
    in1 = last_tick(t_valid, "valid")
    in0 = span_start(in1, "NTC")
    if in0 != ip1 + SETTLE:
        raise BenchError(f"{label}: the NTC span starts {in0 - ip1} ticks after the PTAT span's end, "
                         f"expected {SETTLE}")
    n0, n1 = float(ticks[in0]), float(ticks[in1])
    if np.any((sel_up > t_sel) & (sel_up < t_valid)):
        raise BenchError(f"{label}: SEL rose twice before valid")

    # all bus bits change on the same clock as valid
    return counted(w, (p0, p1), (n0, n1), t_valid, t_en, t_wake, label)


def counted(w: Waves, edges_p: tuple[float, float], edges_n: tuple[float, float], t_read: float,
            t_en: float, t_wake: float, label: str) -> Conversion:
    """The conversion over these spans, with the counts the logic held at t_read; a count more than
    COUNT_TOL from its span fails."""
    n_ptat = bus_at(w.vcd, NP_BITS, t_read)
    n_ntc = bus_at(w.vcd, NN_BITS, t_read)
    c = Conversion(span_p=edges_p[1] - edges_p[0], span_n=edges_n[1] - edges_n[0], n_ptat=n_ptat,
                   n_ntc=n_ntc, idda=mean_over(w.t, w.idda, [edges_p, edges_n]),
                   edges_p=edges_p, edges_n=edges_n, t_en=t_en, t_wake=t_wake, t_read=t_read)
    for phase, n, span, err in (("PTAT", n_ptat, c.span_p, c.err_p),
                                ("NTC", n_ntc, c.span_n, c.err_n)):
        if err > COUNT_TOL:
            raise BenchError(f"{label}: {phase} count {n} is {err:.2f} clocks from its edge "
                             f"interval {span * 1e6:.4f} us x {F_CLK / 1e6:g} MHz "
                             f"= {span * F_CLK:.2f}")
    return c


def analyse2(w: Waves, first: Conversion, vddd: float, wake2: int, label: str = "run") -> Conversion:
    """Sensor 2's conversion, which follows sensor 1's (first) in a run of both in turn.

    It ends where the result's sensor tag rises; its PTAT phase ends at the first SEL rise after sensor
    1's result. Core 2 must have woken in sensor 1's NTC phase, and the PTAT span must start at the first
    tick after both sensor 1's result and core 2's wake-up wait."""
    for node in ("d_sensor", "d_en2_a", "d_valid"):
        if node not in w.vcd:
            raise BenchError(f"{label}: no {node} in the logic's record")
    half = 0.5 * vddd
    ticks = crossings(w.t, w.tick, half, rising=True)
    sel_up = crossings(w.t, w.sel, half, rising=True)
    t_valid = first_rise(w.vcd["d_valid"])
    if bit_at(w.vcd["d_sensor"], t_valid) != "0":
        raise BenchError(f"{label}: the first result is not tagged sensor 1")
    t_tag = next((t for t, v in w.vcd["d_sensor"] if v == "1" and t > t_valid), None)
    if t_tag is None:
        raise BenchError(f"{label}: no result tagged sensor 2")
    if bit_at(w.vcd["d_valid"], t_tag) != "1":
        raise BenchError(f"{label}: valid low at sensor 2's result")
    t_en2 = first_rise(w.vcd["d_en2_a"])
    if t_en2 is None or not first.edges_p[1] < t_en2 < t_valid:
        raise BenchError(f"{label}: en2_a did not rise in sensor 1's NTC phase")
    if any(v != "1" for t, v in w.vcd["d_en2_a"] if t_en2 < t <= t_tag):
        raise BenchError(f"{label}: en2_a fell before sensor 2's result")
    t_wait = max(t_en2 + wake2 / F_CLK, t_valid)

    def last_tick(before: float, what: str) -> int:
        return tick_before(ticks, before, what, label)

    sel_after = sel_up[sel_up > t_valid]
    if len(sel_after) == 0 or sel_after[0] > t_tag:
        raise BenchError(f"{label}: SEL did not rise in sensor 2's conversion")
    if np.any((sel_up > sel_after[0]) & (sel_up < t_tag)):
        raise BenchError(f"{label}: SEL rose twice in sensor 2's conversion")
    ip1 = last_tick(float(sel_after[0]), "SEL")
    ip0 = ip1 - PERIODS
    in1 = last_tick(t_tag, "the sensor tag")
    in0 = in1 - PERIODS
    if ip0 < 1 or in0 != ip1 + SETTLE:
        raise BenchError(f"{label}: sensor 2's spans are not {PERIODS} periods each, {SETTLE} apart")
    p0, p1, n0, n1 = (float(ticks[k]) for k in (ip0, ip1, in0, in1))
    if p0 < t_wait - EDGE_TOL or ticks[ip0 - 1] > t_wait + EDGE_TOL:
        raise BenchError(f"{label}: sensor 2's PTAT span starts at {p0 * 1e6:.3f} us, not at the first "
                         f"tick after the wait ends at {t_wait * 1e6:.3f} us")
    return counted(w, (p0, p1), (n0, n1), t_tag, t_en2, t_wait, f"{label}, sensor 2")


def reading(span_p: float, span_n: float) -> float:
    """The model's mu of two spans."""
    try:
        return float(tm.mu(span_p, span_n))
    except tm.ModelError as err:
        raise BenchError(str(err)) from None


def trim(mu_lo: float, mu_hi: float) -> tuple[float, float]:
    """The model's two-point trim at 0 and 70 C."""
    try:
        return tm.trim(mu_lo, mu_hi)
    except tm.ModelError as err:
        raise BenchError(str(err)) from None


def temperature(mu_value: float, gain: float, offset: float) -> float:
    """The host's reading, C: the trim's line and the model's curvature term."""
    return float(tm.temperature(mu_value, gain, offset))


_STOP_TIME = re.compile(r"timestep too small; time = ([0-9.eE+-]+)", re.IGNORECASE)


def stopped_at_end(log: Path, read_run) -> "tuple[Conversion, int] | None":
    """(conversion, shim reversals) of a run that ngspice stopped with 'timestep too small' at or after the
    edge that ends it (valid for sensor 1 alone, the sensor tag for both in turn), or None.

    Such a run holds every TICK edge and count it is read from: the counts change on the clock of that edge,
    and the spans end a tick before it. The stop must be the log's only error besides the shim's reversals,
    its time must be the end of the data, and the data must reach the ending edge."""
    if not log.is_file():
        return None
    reversals, bad = log_problems(log.read_text(errors="replace"))
    times = [float(m.group(1)) for m in (_STOP_TIME.search(ln) for ln in bad) if m]
    if len(times) != 1 or any(not re.search(_STOP_LINES, ln, re.IGNORECASE) for ln in bad):
        return None
    try:
        conv = read_run()
    except BenchError:
        return None                      # the run stopped before its last result, or its data are short
    last = conv.s2 if conv.s2 is not None else conv
    if not last.t_read <= conv.t_data + EDGE_TOL or abs(times[0] - conv.t_data) > EDGE_TOL:
        return None
    return conv, reversals


def convert_once(run_dir: Path, name: str, header: str, netlist: Path, vvp: Path,
                 turns: bool = False, aggr: bool = False) -> Conversion:
    """Run the deck in run_dir/name, read and check one conversion, or with turns sensor 1's and then
    sensor 2's (in s2); aggr adds the aggressors on the remote wires, and the run fails unless core 2 woke
    after they started (AGGR_START).

    Where ngspice stops with 'timestep too small' (doc/failures.md) at the run's last result, the edge of
    valid (sensor 1 alone) or of the sensor tag (both in turn) that ends the run, the run holds its whole
    conversion up to that edge and is kept; end_stops counts such runs. Where it stops earlier, the same
    deck is run once more with chgtol=1e-16, as the startup and testmux decks run, and after a second stop
    a third time as the first but with half the step limit (T_MAX_RETRY), at about twice the run time. A
    run of both sensors, at T_MAX_TURNS with the default solver, starts with chgtol and repeats without
    it: without chgtol, the run at tt, 27 C stopped at sensor 2's SEL edge every time. At the temperatures of
    TURNS_PLAIN_FIRST it starts without chgtol and repeats with it. The conversion says
    how many runs were repeated in retries, and the log of the last run that stopped and was repeated is
    kept as run_stopped.log. Any other failure, or a third stop before the last result, fails."""
    retries = 0
    folder = run_dir / name
    stopped = folder / "run_stopped.log"    # the log of the last run that stopped and was repeated
    stopped.unlink(missing_ok=True)
    if turns:
        tries = [(RETRY_OPTIONS, T_MAX_TURNS), ("", T_MAX_TURNS), (RETRY_OPTIONS, T_MAX_TURNS_RETRY)]
        if header_temp(header) in TURNS_PLAIN_FIRST:
            tries[:2] = [("", T_MAX_TURNS), (RETRY_OPTIONS, T_MAX_TURNS)]
    else:
        tries = [("", T_MAX), (RETRY_OPTIONS, T_MAX), ("", T_MAX_RETRY)]
    vddd = header_param(header, "vddd")

    def read_run() -> Conversion:
        w = read_waves(folder / "run.txt", folder / "run.vcd")
        c = analyse(w, vddd, rtl_param("WAKE"), label=name)
        if turns:
            c.s2 = analyse2(w, c, vddd, rtl_param("WAKE2"), label=name)
        c.t_data = float(w.t[-1])
        return c

    for k, (options, t_max) in enumerate(tries):
        deck = write_run(folder, name, header, netlist, vvp, t_max, options, turns, aggr)
        try:
            reversals = run_ngspice(deck, 0 if turns else NICE_ONE)
            conv = read_run()
            break
        except BenchError as err:
            if "timestep too small" not in str(err).lower():
                raise
            kept = stopped_at_end(deck.with_suffix(".log"), read_run)
            if kept is not None:
                conv, reversals = kept
                conv.end_stops = 1
                break
            if k == len(tries) - 1:
                raise
            retries += 1
            if deck.with_suffix(".log").is_file():
                deck.with_suffix(".log").replace(stopped)
    conv.reversals = reversals
    conv.retries = retries
    if aggr and not conv.s2.t_en > AGGR_START:
        raise BenchError(f"{name}: core 2 woke at {conv.s2.t_en * 1e6:.3f} us, before the aggressors "
                         f"started at {AGGR_START * 1e6:.1f} us")
    return conv


def both_sensors() -> bool:
    """The typical corner's nominal run converts both sensors in turn; every other run sensor 1 alone."""
    return os.environ.get("SIGNOFF_CORNER") == "tt" and not os.environ.get("SIGNOFF_SEED")


@dataclass
class Setup:
    header: str
    netlist: Path
    run_dir: Path
    vvp: Path


def setup() -> Setup:
    header = env_file("SIGNOFF_HEADER").read_text()
    netlist = env_file("SIGNOFF_NETLIST")
    run_dir = env_dir("SIGNOFF_DIR")
    return Setup(header=header, netlist=netlist, run_dir=run_dir, vvp=build_vvp(run_dir))


def model_readings(s: "Setup", temps) -> np.ndarray:
    """The model's readings at this corner, from its block runs in the run folder's model/, taken from
    the periods themselves (no counter quantization)."""
    model_dir = s.run_dir / "model"
    model_dir.mkdir(exist_ok=True)
    try:
        sensor = tm.Sensor(model_blocks.run_blocks(env_file("SIGNOFF_HEADER"), s.netlist, model_dir))
        return sensor.readings(temps, quantized=False)
    except tm.ModelError as err:
        raise BenchError(f"model: {err}") from None


def run_parallel(jobs: dict) -> dict:
    """name -> result of each job (name -> function of no arguments), all run at once in threads.

    Each job runs one ngspice process at a time in its own folder, so the bench's wall time is its longest
    job's. Every job is waited for, and any that failed fails the whole with its reason."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        failed = []
        for name, future in futures.items():
            error = future.exception()
            if isinstance(error, BenchError):
                failed.append(str(error))
            elif error is not None:
                failed.append(f"{name}: {type(error).__name__}: {error}")
    if failed:
        raise BenchError("; ".join(failed))
    return {name: future.result() for name, future in futures.items()}


def run_health(convs) -> list[tuple[str, float]]:
    """Figures on the runs themselves, for convert and shift: the worst count error (sensor 2's too in a
    run of both), the shim's time reversals, the runs repeated after 'timestep too small' and the runs kept
    that stopped at their last result."""
    convs = list(convs)
    return [("count_err_clk", max(max(c.count_err, c.s2.count_err if c.s2 else 0.0) for c in convs)),
            ("shim_reversals", sum(c.reversals for c in convs)),
            ("step_retries", sum(c.retries for c in convs)),
            ("end_stops", sum(c.end_stops for c in convs))]


def figures(items: list[tuple[str, float]]) -> str:
    return "\n".join(f"{k} = {v:.6g}" for k, v in items)


def main_guard(fn, prog: str) -> None:
    """Run fn(); on a BenchError print the reason, no figures, and exit 1."""
    try:
        out = fn()
    except BenchError as e:
        print(f"{prog}: FAIL: {e}", file=sys.stderr)
        sys.exit(1)
    print(out)
