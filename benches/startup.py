#!/usr/bin/env python3
"""startup: the core's start-up time t95 in four cases, each deck run alone in turn.

The decks are benches/startup_ramp.sp (supply ramp from 0 V), startup_wake.sp (powered down, EN rising),
startup_dead.sp (dead, SN high) and startup_dip.sp (a supply dip). One deck with the four copies took four
times as long as the four decks in turn (doc/ci_time.md). Every deck's figures are printed; any deck that
fails or prints 't95_us = failed' fails the bench.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
CASES = ("ramp", "wake", "dead", "dip")
FIGURE = re.compile(r"^(t95_us|t95_\w+_us|i_final_na) = (\S+)$", re.MULTILINE)


class StartupError(Exception):
    pass


def env_path(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise StartupError(f"environment variable {name} is not set")
    return Path(value)


def absolute_includes(text: str) -> str:
    return re.sub(r"^\.include[ \t]+(\S+)", lambda m: f".include {(BENCHES / m.group(1)).resolve()}", text,
                  flags=re.MULTILINE)


def run_case(run_dir: Path, case: str, header: Path, netlist: Path) -> list[tuple[str, str]]:
    name = f"startup_{case}"
    deck = run_dir / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {header.resolve()}\n.include {netlist.resolve()}\n"
                    + absolute_includes((BENCHES / f"{name}.sp").read_text()))
    log = run_dir / f"{name}.log"
    with open(log, "w") as out:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if r.returncode != 0:
        raise StartupError(f"{name}: ngspice exit code {r.returncode}, see {log}")
    if re.search(r"timestep too small|simulation\(s\) aborted|^Error\b", text, re.IGNORECASE | re.MULTILINE):
        raise StartupError(f"{name}: ngspice stopped, see {log}")
    if "t95_us = failed" in text:
        raise StartupError(f"{name}: the core did not settle to a steady current, see {log}")
    figures = FIGURE.findall(text)
    if not any(n == f"t95_{case}_us" or (case == "dead" and n == "t95_dead_sn_us") for n, _ in figures):
        raise StartupError(f"{name}: no t95 printed, see {log}")
    return figures


def main() -> int:
    header, netlist = env_path("SIGNOFF_HEADER"), env_path("SIGNOFF_NETLIST")
    run_dir = env_path("SIGNOFF_DIR")
    run_dir.mkdir(parents=True, exist_ok=True)
    failed = []
    for case in CASES:
        try:
            for name, value in run_case(run_dir, case, header, netlist):
                print(f"{name} = {value}")
        except StartupError as err:
            failed.append(str(err))
    for err in failed:
        print(f"startup: FAIL: {err}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
