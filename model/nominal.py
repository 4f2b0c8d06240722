"""Writes model/nominal_periods.csv from the model bench's figures at tt (make nominal).

The rtl bench takes its tick periods and jitter from this file.
"""

import re
import sys
from pathlib import Path

TEMPS = (0, 27, 70)
NAMES = ("period_ptat_us_t{}", "period_ntc_us_t{}", "jitter_ns_t{}")


def figures(log_text: str) -> dict[str, float]:
    found = {}
    for line in log_text.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def table(found: dict[str, float], source: str) -> str:
    rows = [f"# written by python3 -m model.nominal from {source} (make nominal): the model at tt, no mismatch",
            "temp_c,period_ptat_us,period_ntc_us,jitter_ns_rms"]
    for temp in TEMPS:
        names = [n.format(temp) for n in NAMES]
        missing = [n for n in names if n not in found]
        if missing:
            raise SystemExit(f"model.nominal: {source} lacks {', '.join(missing)}")
        rows.append(",".join([str(temp)] + [f"{found[n]:.6g}" for n in names]))
    return "\n".join(rows) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m model.nominal COMMAND_LOG")
    log = Path(sys.argv[1])
    if not log.is_file():
        raise SystemExit(f"model.nominal: {log}: no such file")
    sys.stdout.write(table(figures(log.read_text(errors="replace")), log.as_posix()))
