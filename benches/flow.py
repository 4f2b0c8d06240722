#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGE = Path("ihp-sg13g2") / "tacora_seq" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The kit's global density and 800 um window coverage rules are met by the chip's fill around the
# block, so they are printed apart (drc_density) and not counted as violations of the block.
CHIP_DENSITY_RULE = re.compile(r"^(AFil\.g|GFil\.g|M\dFil\.h/k|M\d\.j/k|TM\d\.c/d)")


class FlowError(Exception):
    pass


def read_text(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


# ---- DETAILED ROUTING ----

def route_drc(report: str, log: str) -> int:
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type: "):
            count += 1
        elif not re.match(r"^\s+(srcs: |bbox = |congestion information: )", line) and line.strip():
            raise FlowError(f"routing DRC report: unparsed line {line!r}")
    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not totals:
        raise FlowError("routing log: no final violation count (DRT-0199)")
    if int(totals[-1]) != count:
        raise FlowError(f"routing DRC report holds {count} violations, the log {totals[-1]}")
    return count


def antenna_nets(log: str) -> int:
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not found:
        raise FlowError("routing log: no antenna check (ANT-0002)")
    return int(found[-1])


# ---- FINAL REPORT ----

def final_drv(report: str) -> int:
    match = re.search(r"report_check_types -max_slew -max_cap -max_fanout -violators\n-+\n(.*?)(?:\n=+\n|\Z)",
                      report, re.S)
    if not match:
        raise FlowError("final report: no max slew, capacitance and fanout section")
    count = 0
    for line in match.group(1).splitlines():
        line = line.strip()
        if line.endswith("(VIOLATED)"):
            count += 1
        elif line and not re.match(r"^(max (slew|capacitance|fanout)|Corner: \S+|Pin\s+Limit\s+\S+\s+Slack|-+)$",
                                   line):
            raise FlowError(f"final report: unparsed line {line!r}")
    return count


def corner_slack(report: str) -> dict[tuple[str, str], float]:
    worst: dict[tuple[str, str], float] = {}
    section = None
    for line in report.splitlines():
        line = line.strip()
        heading = re.match(r"^corner (\S+) (setup|hold)$", line)
        row = re.match(r"^(\S+)\s+(-?\d+\.\d+)$", line)
        if heading:
            section = (heading.group(1), heading.group(2))
            if section in worst:
                raise FlowError(f"slack report: corner {section[0]} {section[1]} twice")
            worst[section] = float("inf")
        elif row and section:
            worst[section] = min(worst[section], float(row.group(2)))
        elif line and not re.match(r"^(Group\s+Slack|-+)$", line):
            raise FlowError(f"slack report: unparsed line {line!r}")
    for corner in CORNERS:
        for check in CHECKS:
            if worst.get((corner, check), float("inf")) == float("inf"):
                raise FlowError(f"slack report: no {check} slack at the {corner} corner")
    return worst


# ---- KLAYOUT DRC ----

def klayout_drc(lyrdb: Path) -> tuple[int, int]:
    try:
        items = ElementTree.parse(lyrdb).getroot().find("items")
    except (ElementTree.ParseError, OSError) as error:
        raise FlowError(f"{lyrdb}: {error}")
    if items is None:
        raise FlowError(f"{lyrdb}: no items")
    counted = density = 0
    for item in items.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        multiplicity = int(item.findtext("multiplicity") or 1)
        if not rule:
            raise FlowError(f"{lyrdb}: an item without its rule")
        if CHIP_DENSITY_RULE.match(rule):
            density += multiplicity
        else:
            counted += multiplicity
    return counted, density


# ---- ONE RUN ----

def read_run(work: Path) -> list[tuple[str, float]]:
    reports, logs = work / "reports" / STAGE, work / "logs" / STAGE
    route_log = read_text(logs / "5_2_route.log")
    read_text(reports / "drt_antennas.log")

    drc = route_drc(read_text(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_nets(route_log)
    drv = final_drv(read_text(reports / "6_finish.rpt"))
    geometry, density = klayout_drc(reports / "6_drc.lyrdb")
    slack = corner_slack(read_text(reports / "6_corner_slack.rpt"))

    setup = min(slack[corner, "setup"] for corner in CORNERS)
    hold = min(slack[corner, "hold"] for corner in CORNERS)
    # violations: routing DRC after detailed routing, antenna nets, max slew, capacitance and fanout
    # violators of the final report, and the kit's KLayout DRC on the final GDS less the density rules
    return [("drc_route", drc), ("antenna_nets", antenna), ("drv", drv), ("drc_klayout", geometry),
            ("drc_density", density), ("violations", drc + antenna + drv + geometry),
            ("setup_ns", setup), ("hold_ns", hold), ("slack_ns", min(setup, hold))]


def main() -> None:
    work = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    try:
        flow = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], stdout=sys.stderr)
        if flow.returncode != 0:
            raise FlowError(f"flow/run.sh exited with {flow.returncode}")
        figures = read_run(work.resolve())
    except FlowError as error:
        print(f"flow: FAIL: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures))


if __name__ == "__main__":
    main()
