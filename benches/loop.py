#!/usr/bin/env python3
"""loop: the core's loop gain and phase margin at one corner, from an operating point reached by continuation."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deckrun import DeckError, absolute_includes, env_path, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loop.sp"
TOP_START = 71.0   # C: the operating point converges here at every corner (doc/failures.md)


def corner_temp(header: str) -> float:
    found = re.findall(r"^[ \t]*\.temp[ \t]+(\S+)[ \t]*$", header, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise DeckError(f"header: expected one .temp line, found {len(found)}")
    return float(found[0])


def circuit_and_control(deck: str) -> tuple[str, str]:
    """The deck's circuit lines, with its includes made absolute, and its control section."""
    start = deck.index(".control")
    return absolute_includes(deck[:start]), deck[start:]


def main() -> str:
    header, netlist = env_path("SIGNOFF_HEADER"), env_path("SIGNOFF_NETLIST")
    run_dir = env_path("SIGNOFF_DIR")
    run_dir.mkdir(parents=True, exist_ok=True)
    temp = corner_temp(header.read_text(errors="replace"))
    circuit, control = circuit_and_control(DECK.read_text())
    top = f"* loop\n.include {header.resolve()}\n.include {netlist.resolve()}\n" + circuit

    # OPERATING POINT BY CONTINUATION
    # Down from 71 C in 1 C steps to the corner's temperature; the last point's node voltages are kept.
    start = max(TOP_START, temp + 1.0)
    run(run_dir, "loop_op", top + f".control\ndc temp {start:g} {temp:g} -1\nwrnodev loop_op.ic\n.endc\n.end\n")
    ic = (run_dir / "loop_op.ic").read_text(errors="replace")
    nodesets = re.findall(r"^\.ic\s+(v\(\S+\))\s*=\s*(\S+)", ic, re.MULTILINE)
    if not nodesets:
        raise DeckError(f"{run_dir / 'loop_op.ic'}: no node voltages")
    hint = "".join(f".nodeset {node}={value}\n" for node, value in nodesets)

    # LOOP
    output = run(run_dir, "loop_ac", top + hint + control)
    figures = re.findall(r"^(loop_gain_dc|lmax|pm_deg) = (\S+)$", output, re.MULTILINE)
    if len(figures) != 3:
        raise DeckError(f"loop_ac: {len(figures)} of 3 figures printed")
    return "\n".join(f"{name} = {value}" for name, value in figures)


if __name__ == "__main__":
    try:
        print(main())
    except (DeckError, OSError, ValueError) as err:
        print(f"loop: FAIL: {err}", file=sys.stderr)
        sys.exit(1)
