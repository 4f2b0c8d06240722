#!/usr/bin/env python3
"""Share of each device group of tacora_sense in the spread of the core current and the levels.

For each group, the kit's mismatch (mos_*_mismatch) is left on for that group's devices alone and
turned off (mm_ok=0) for every other device; the same fixed seeds as signoff's samples (seed N is
sample N) are run as operating points at three points: tt, 1.2 V, 27 C; ff, 1.32 V, 0 C (the low end
of VPTAT); ss, 1.08 V, 70 C (the divider gate's headroom). A last run has every device's mismatch on.
The bench is the core bench's: tacora_sense loaded by the comparator's bias diode and both muxes.
"""
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"

POINTS = [("tt", 27, 1.2), ("ff", 0, 1.32), ("ss", 70, 1.08)]

# device groups of tacora_sense by instance name; the first match wins, the rest of the cell is last
GROUPS = [
    ("pair M1, M2, M2C", r"XM1(_|$)|XM2"),
    ("triode M4", r"XM4"),
    ("auxiliary M3", r"XM3"),
    ("core mirror MP1..3, MC1..3", r"XM[PC][123](_|$)"),
    ("cascode bias MNB, MCB", r"XMNB|XMCB"),
    ("divider mirror MP5, MC5", r"XM[PC]5"),
    ("divider units M5, M6", r"XM[56]"),
    ("NTC mirror MP6, MC6", r"XM[PC]6"),
    ("NTC stack", r"XN7"),
    ("ramp, ICMP, ITST copies", r"XM[PC](8|9|11)"),
    ("start-up and the rest", r"."),
]
LOADS = "loads (comparator, muxes)"
FIGURES = ["i_core_na", "i_m1_na", "vptat", "vntc", "vgd"]

BENCH = """\
.param vdd={vdd}
vdda vdda 0 {{vdd}}
vten ten 0 0
xs vdda 0 vdda ten vptat vntc vramp icmp_s itst tacora_sense
vicmp icmp_s icmp 0
xc vdda 0 vdda vramp vth icmp cmpo tacora_cmp
xm vdda 0 vptat vntc 0 vth tacora_mux
xt vdda 0 vptat vntc itst 0 0 0 ten 0 0 0 atest tacora_tmux
vramp vramp 0 0.4
ratest atest 0 10g
catest atest 0 10p
.option trtol=1
"""

# The operating point falls back on ngspice's transient op in some samples; its steps as in the sense bench
CONTROL = """\
.control
optran 1 1 1 10n 300u 20u
let k = 1
while k <= {samples}
  setseed $&k
  mc_source
  op
  let i_core_na = i(vicmp)*1e9
  let i_m1_na = (@n.xs.xm1_1.nsg13_lv_nmos[ids] + @n.xs.xm1_3.nsg13_lv_nmos[ids])*1e9
  let vptat = v(vptat)
  let vgd = v(xs.vgd)
  let vntc = v(vntc)
  echo "sample $&k $&i_core_na $&i_m1_na $&vptat $&vntc $&vgd"
  destroy all
  let k = k + 1
end
.endc
.end
"""


def split_cells(text):
    """Subcircuits of a SPICE file as {name: [lines]}, continuation lines joined."""
    cells, cur, name = {}, None, None
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and cur is not None:
            cur[-1] += " " + line[1:].strip()
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            name = line.split()[1].lower()
            cur = [line]
        elif low.startswith(".ends"):
            cur.append(line)
            cells[name] = cur
            cur, name = None, None
        elif cur is not None and line and not line.startswith("*"):
            cur.append(line)
    return cells


def group_of(inst):
    for label, pattern in GROUPS:
        if re.match(pattern, inst, re.IGNORECASE):
            return label
    return GROUPS[-1][0]


def netlist(cells, sense, active):
    """Cell text with mm_ok=0 on every MOS outside the active group (None: every device on)."""
    out = []
    inner = {}  # group of the devices inside a project subcircuit, from the instance that uses it
    for line in cells[sense][1:-1]:
        words = line.split()
        if words[0][0].lower() == "x" and words[-1].lower() in cells:
            inner[words[-1].lower()] = group_of(words[0])
    for name, lines in cells.items():
        for line in lines:
            words = line.split()
            if words[0][0].lower() == "x" and "sg13_lv_" in line:
                if name == sense:
                    label = group_of(words[0])
                elif name in inner:
                    label = inner[name]
                else:
                    label = LOADS
                if active is not None and label != active:
                    line += " mm_ok=0"
            out.append(line)
        out.append("")
    return "\n".join(out)


def run(job):
    bdir, tag, text = job
    cir = bdir / f"{tag}.sp"
    cir.write_text(text)
    r = subprocess.run(["ngspice", "-b", cir.name], cwd=bdir, capture_output=True, text=True)
    (bdir / f"{tag}.log").write_text(r.stdout + r.stderr)
    rows = [line.split()[2:] for line in r.stdout.splitlines() if line.startswith("sample ")]
    try:
        return tag, r.returncode, np.array(rows, dtype=float) if rows else None
    except ValueError:
        return tag, r.returncode, None


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, default=20)
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--out", default="build/matching")
    ap.add_argument("--points", default="tt,ff,ss", help="processes of the points to run")
    ap.add_argument("--all-only", action="store_true", help="only the run with every device's mismatch on")
    ap.add_argument("--sense", default=str(ROOT / "spice" / "tacora_sense.spice"), help="the core's netlist")
    a = ap.parse_args()
    bdir = ROOT / a.out
    bdir.mkdir(parents=True, exist_ok=True)
    (bdir / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}/psp103.osdi\nosdi {OSDI}/r3_cmc.osdi\n")

    cells = {}
    cells.update(split_cells(pathlib.Path(a.sense).read_text()))
    for cell in ["tacora_cmp", "tacora_mux", "tacora_tmux"]:
        cells.update(split_cells((ROOT / "spice" / f"{cell}.spice").read_text()))
    labels = [g[0] for g in GROUPS] + [LOADS]

    jobs = []
    points = [point for point in POINTS if point[0] in a.points.split(",")]
    for process, temp, vdd in points:
        head = (f"* matching, {process} {vdd} V {temp} C\n"
                f".lib {MODELS}/cornerMOSlv.lib mos_{process}_mismatch\n"
                f".lib {MODELS}/cornerCAP.lib cap_typ\n.lib {MODELS}/cornerRES.lib res_typ\n"
                f".lib {MODELS}/cornerDIO.lib dio_tt\n"
                f".option method=gear reltol=1e-4\n.temp {temp}\n")
        for j, label in enumerate(labels + ["all"]):
            if a.all_only and label != "all":
                continue
            active = None if label == "all" else label
            text = (head + netlist(cells, "tacora_sense", active) + BENCH.format(vdd=vdd)
                    + CONTROL.format(samples=a.samples))
            jobs.append((bdir, f"{process}_{j}", text))

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as pool:
        for tag, rc, data in pool.map(run, jobs):
            if rc != 0 or data is None or data.shape != (a.samples, len(FIGURES)):
                sys.exit(f"matching: run {tag} failed or lost samples, see {bdir / tag}.log")
            results[tag] = data

    report = []
    for process, temp, vdd in points:
        nominal = results[f"{process}_{len(labels)}"].mean(axis=0)
        report.append(f"\n{process}, {vdd} V, {temp} C: {a.samples} seeds a group; mean with every device "
                      f"on: I {nominal[0]:.2f} nA, VPTAT {nominal[2]:.4f} V, VNTC {nominal[3]:.4f} V, "
                      f"VGD {nominal[4]:.4f} V")
        report.append(f"{'group':30} {'sI %':>6} {'share':>6} {'sI1 %':>6} {'sVPTAT':>7} {'share':>6} "
                      f"{'sVNTC':>6} {'sVGD':>6}")
        every = results[f"{process}_{len(labels)}"]
        s_all = every.std(axis=0, ddof=1)
        report.append(f"every device on: VPTAT {(nominal[2] - 0.5) / s_all[2]:.2f} sigma above 0.5 V "
                      f"(lowest sample {every[:, 2].min():.4f} V); VGD + 3 sigma {nominal[4] + 3 * s_all[4]:.4f} V")
        if a.all_only:
            report.append(f"{'all':30} {s_all[0] / nominal[0] * 100:6.2f} {'':>6} "
                          f"{s_all[1] / nominal[1] * 100:6.2f} {s_all[2] * 1e3:6.2f}m {'':>6} "
                          f"{s_all[3] * 1e3:5.2f}m {s_all[4] * 1e3:5.2f}m")
            continue
        sig = {}
        for j, label in enumerate(labels + ["all"]):
            data = results[f"{process}_{j}"]
            s = data.std(axis=0, ddof=1)
            sig[label] = np.array([s[0] / nominal[0] * 100, s[1] / nominal[1] * 100,
                                   s[2] * 1e3, s[3] * 1e3, s[4] * 1e3])
        var = sum(sig[label] ** 2 for label in labels)
        for label in labels + ["sum of groups (RSS)", "all"]:
            v = np.sqrt(var) if label.startswith("sum") else sig[label]
            share_i = v[0] ** 2 / var[0] * 100
            share_p = v[2] ** 2 / var[2] * 100
            report.append(f"{label:30} {v[0]:6.2f} {share_i:5.0f}% {v[1]:6.2f} {v[2]:6.2f}m "
                          f"{share_p:5.0f}% {v[3]:5.2f}m {v[4]:5.2f}m")
    text = "\n".join(report).lstrip("\n") + "\n"
    (bdir / "matching.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
