#!/usr/bin/env python3
from __future__ import annotations

import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "tacora_seq.sv"
BENCH = ROOT / "benches" / "tacora_seq_tb.sv"
RESET = ROOT / "benches" / "tacora_seq_reset_tb.sv"
PERIODS_CSV = ROOT / "model" / "nominal_periods.csv"

COLUMNS = ["temp_c", "period_ptat_us", "period_ntc_us", "jitter_ns_rms"]
TEMPS = (0, 27, 70)
SEED = 1  # jitter and disturbance of the ticks

BENCH_SUMMARY = re.compile(r"^SUMMARY tacora_seq_tb checks=(\d+) failures=(\d+)$")
RESET_SUMMARY = re.compile(r"^SUMMARY tacora_seq_reset_tb samples=(\d+) unknowns=(\d+)$")


class BenchError(Exception):
    pass


# PERIODS

def read_periods(path: Path) -> dict[int, tuple[float, float, float]]:
    """Rows 0, 27 and 70 C of the model's nominal periods: temp -> (ptat_us, ntc_us, jitter_ns)."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip() and not ln.lstrip().startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or [c.strip() for c in rows[0]] != COLUMNS:
        raise BenchError(f"{path}: columns must be {','.join(COLUMNS)}")
    table = {}
    for k, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise BenchError(f"{path}: row {k} has {len(row)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(v) for v in row]
        except ValueError:
            raise BenchError(f"{path}: row {k} is not numeric: {','.join(row)}") from None
        if not all(math.isfinite(v) for v in values):
            raise BenchError(f"{path}: row {k} is not finite")
        temp, ptat, ntc, jitter = values
        if temp != round(temp) or int(temp) in table:
            raise BenchError(f"{path}: row {k}: temperature {temp:g} is not a new whole degree")
        if ptat <= 0 or ntc <= 0 or jitter < 0:
            raise BenchError(f"{path}: row {k}: periods must be positive and jitter not negative")
        table[int(temp)] = (ptat, ntc, jitter)
    if sorted(table) != sorted(TEMPS):
        raise BenchError(f"{path}: rows for {sorted(table)} C, expected {list(TEMPS)}")
    return table


def plusargs(table: dict[int, tuple[float, float, float]], seed: int = SEED) -> list[str]:
    args = []
    for temp in TEMPS:
        ptat, ntc, jitter = table[temp]
        args += [f"+ptat_{temp}={ptat:.6g}", f"+ntc_{temp}={ntc:.6g}", f"+jitter_{temp}={jitter:.6g}"]
    return args + [f"+seed={seed}"]


# BENCH OUTPUT

def _summary(text: str, summary: re.Pattern, listed: str, info: tuple[str, ...]) -> tuple[int, int, int]:
    """(first summary figure, second summary figure, lines starting with `listed`), or BenchError."""
    lines = [ln.rstrip() for ln in text.splitlines() if ln.strip()]
    found = None
    count = 0
    for k, ln in enumerate(lines):
        m = summary.match(ln)
        if m:
            if found is not None:
                raise BenchError(f"two summary lines: {ln}")
            if k != len(lines) - 1:
                raise BenchError(f"the summary is not the last line: {ln}")
            found = (int(m.group(1)), int(m.group(2)))
        elif ln.startswith(listed + " "):
            count += 1
        elif not ln.startswith(info):
            raise BenchError(f"line {k + 1} can't be parsed: {ln[:100]}")
    if found is None:
        raise BenchError("no summary line")
    return found[0], found[1], count


def parse_bench(text: str) -> tuple[int, int]:
    """(checks, failures) from the self-checking bench's output."""
    checks, failures, listed = _summary(text, BENCH_SUMMARY, "FAIL", ("CONVERSION ", "WAKE "))
    if failures != listed:
        raise BenchError(f"summary says {failures} failures, {listed} FAIL lines printed")
    if checks == 0:
        raise BenchError("the bench made no check")
    return checks, failures


def parse_reset(text: str) -> tuple[int, int]:
    """(samples, unknowns) from the reset test's output."""
    samples, unknowns, listed = _summary(text, RESET_SUMMARY, "UNKNOWN", ())
    if unknowns != listed:
        raise BenchError(f"summary says {unknowns} unknowns, {listed} UNKNOWN lines printed")
    if samples == 0:
        raise BenchError("the reset test took no sample")
    return samples, unknowns


# ICARUS

def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found")
    return path


def build(out: Path, top: str, bench: Path) -> Path:
    vvp = out / f"{top}.vvp"
    cmd = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(vvp), str(RTL), str(bench)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not vvp.is_file():
        raise BenchError(f"compiling {bench.name} failed:\n{r.stdout}{r.stderr}")
    if r.stderr.strip():
        print(r.stderr.rstrip(), file=sys.stderr)
    return vvp


def simulate(vvp: Path, args: list[str]) -> str:
    r = subprocess.run([tool("vvp"), "-n", str(vvp)] + args, capture_output=True, text=True,
                       cwd=vvp.parent)
    (vvp.parent / f"{vvp.stem}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"{vvp.name} exited with {r.returncode}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    if r.stderr.strip():
        raise BenchError(f"{vvp.name} wrote to stderr:\n{r.stderr[-2000:]}")
    return r.stdout


def out_dir() -> Path:
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl_bench")
    out.mkdir(parents=True, exist_ok=True)
    return out


def main() -> str:
    table = read_periods(PERIODS_CSV)
    out = out_dir()
    bench_vvp = build(out, "tacora_seq_tb", BENCH)
    reset_vvp = build(out, "tacora_seq_reset_tb", RESET)

    text = simulate(bench_vvp, plusargs(table))
    checks, failures = parse_bench(text)
    reset_text = simulate(reset_vvp, [])
    samples, unknowns = parse_reset(reset_text)

    # the benches' own lines go to the log
    for ln in (text + reset_text).splitlines():
        if not ln.startswith("SUMMARY"):
            print(ln, file=sys.stderr)
    return "\n".join([f"checks = {checks}", f"failures = {failures}",
                      f"reset_samples = {samples}", f"unknowns = {unknowns}"])


if __name__ == "__main__":
    try:
        figures = main()
    except BenchError as err:
        print(f"rtl: FAIL: {err}", file=sys.stderr)
        sys.exit(1)
    print(figures)
