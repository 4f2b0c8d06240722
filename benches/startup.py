#!/usr/bin/env python3
"""startup: the core's start-up time t95 in four cases, each deck run alone in turn.

The decks are benches/startup_ramp.sp (supply ramp from 0 V), startup_wake.sp (powered down, EN rising),
startup_dead.sp (dead, SN high) and startup_dip.sp (a supply dip); each drives one copy of the core with its
loads (startup_copy.inc) and runs startup_run.inc. One deck with the four copies took four times as long as
the four decks in turn (doc/ci_time.md). Every deck's t95_us is printed, and again under the case's own name;
any deck that fails or prints 't95_us = failed' fails the bench.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deckrun import BENCHES, DeckError, absolute_includes, env_path, run  # noqa: E402

CASES = ("ramp", "wake", "dead", "dip")
NAMES = {"ramp": "t95_ramp_us", "wake": "t95_wake_us", "dead": "t95_dead_sn_us", "dip": "t95_dip_us"}
FIGURE = re.compile(r"^(t95_us|i_final_na) = (\S+)$", re.MULTILINE)


def run_case(run_dir: Path, case: str, header: Path, netlist: Path) -> list[tuple[str, str]]:
    name = f"startup_{case}"
    text = run(run_dir, name, f"* {name}\n.include {header.resolve()}\n.include {netlist.resolve()}\n"
               + absolute_includes((BENCHES / f"{name}.sp").read_text()))
    if "t95_us = failed" in text:
        raise DeckError(f"{name}: the core did not settle to a steady current, see {run_dir / name}.log")
    figures = FIGURE.findall(text)
    t95 = [value for n, value in figures if n == "t95_us"]
    if len(t95) != 1:
        raise DeckError(f"{name}: {len(t95)} t95_us printed, see {run_dir / name}.log")
    return figures + [(NAMES[case], t95[0])]


def main() -> int:
    header, netlist = env_path("SIGNOFF_HEADER"), env_path("SIGNOFF_NETLIST")
    run_dir = env_path("SIGNOFF_DIR")
    run_dir.mkdir(parents=True, exist_ok=True)
    failed = []
    for case in CASES:
        try:
            for name, value in run_case(run_dir, case, header, netlist):
                print(f"{name} = {value}")
        except (DeckError, OSError) as err:
            failed.append(str(err))
    for err in failed:
        print(f"startup: FAIL: {err}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DeckError as err:
        print(f"startup: FAIL: {err}", file=sys.stderr)
        sys.exit(1)
