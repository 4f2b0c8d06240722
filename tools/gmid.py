#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos (IHP SG13G2, mos_tt) for sizing Tacora.

One ngspice run per device and temperature (0, 27, 70 C), one thread each. Every
(W, L) of the grid is a separate instance on a common gate source; |VDS| = 0.6 V,
VS = VB = 0, |VGS| swept 0 to 1.2 V in 2 mV steps. gm is the numerical derivative of
ID over VGS; gm/ID = d ln(ID) / d VGS.

Extraction (ACM model, saturation): gm/ID = 2 / (n UT (1 + sqrt(1 + if))).
  n      = 1 / (UT * max(gm/ID)), the weak-inversion plateau (max over ID > 1 pA).
  if = 3 where gm/ID has fallen to 2/3 of that maximum. There VP = VS = 0, i.e.
  VGS = VT (the threshold the tables report) and ID = 3 I_S, so
  I_S = ID(2/3 point) / 3 and I_SQ = I_S * L / W (current per square, includes n).
  The often-quoted 0.531 of the maximum is the same criterion for a device in the
  linear region at VDS = UT/2; at VDS = 0.6 V (saturation) it is 2/3.
Then if = ID / (I_SQ * W / L) on every row.

Outputs in the build directory (default build/gmid):
  nmos_0.csv ... pmos_70.csv : L_um, W_um, VGS, ID, gm_ID, if, VT (PMOS: |VGS|, |ID|, |VT|)
  summary.csv                : device, T_C, L_um, W_um, I_SQ_nA, VT_V, n, gmid_max
  summary.txt                : the same at W = 1 um as a readable table
Python 3.11 stdlib + numpy.
"""
import argparse
import csv
import os
import pathlib
import subprocess
import sys

import numpy as np

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"  # the kit, whatever $PDK says
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"

L_GRID = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 3.0, 4.0, 5.0, 7.0, 10.0]  # um
W_GRID = [1.0, 5.0]  # um
TEMPS = [0, 27, 70]  # C
VDS = 0.6
VSTEP = 0.002
VMAX = 1.2
K_B_Q = 8.617333e-5  # V/K


def deck(dev: str, temp: int, out: str):
    """Plain ngspice deck: every (W, L) on one gate node, each drain through its own 0 V probe."""
    sgn = 1 if dev == "nmos" else -1
    lines = [f"* gm/ID sweep sg13_lv_{dev}, {temp} C, |VDS| = {VDS} V (written by tools/gmid.py)",
             f".lib {MODELS}/cornerMOSlv.lib mos_tt",
             f".temp {temp}",
             ".option method=gear reltol=1e-4",
             f"VG g 0 0",
             f"VD d 0 {sgn * VDS}"]
    names = []
    for w in W_GRID:
        for l in L_GRID:
            k = len(names)
            names.append((l, w))
            # junction rule as in the cells: as=ad=W*0.34u, ps=pd=2*(W+0.34u)
            lines.append(f"VP{k} d d{k} 0")
            lines.append(f"XM{k} d{k} g 0 0 sg13_lv_{dev} w={w}u l={l}u ng=1 "
                         f"as={w * 0.34:.4f}p ad={w * 0.34:.4f}p "
                         f"ps={2 * (w + 0.34):.4f}u pd={2 * (w + 0.34):.4f}u")
    stop = sgn * VMAX
    step = sgn * VSTEP
    vecs = " ".join(f"i(VP{k})" for k in range(len(names)))
    lines += [".control",
              f"dc VG 0 {stop} {step}",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              f"wrdata {out} {vecs}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", names


def run(dev: str, temp: int, bdir: pathlib.Path, ngspice: str):
    raw = bdir / f"{dev}_{temp}.dat"
    text, names = deck(dev, temp, raw.name)
    cir = bdir / f"{dev}_{temp}.cir"
    cir.write_text(text)
    log = bdir / f"{dev}_{temp}.log"
    with open(log, "w") as f:
        r = subprocess.run([ngspice, "-b", cir.name], cwd=bdir, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0 or not raw.exists():
        sys.exit(f"gmid: ngspice failed for {dev} {temp} C, see {log}")
    data = np.loadtxt(raw, skiprows=1)
    vgs = np.abs(data[:, 0])
    ids = np.abs(data[:, 1:])
    if ids.shape[1] != len(names):
        sys.exit(f"gmid: {raw} has {ids.shape[1]} currents, expected {len(names)}")
    return vgs, ids, names


def extract(vgs, i_d, l, w, temp):
    ut = K_B_Q * (temp + 273.15)
    gmid = np.gradient(np.log(np.maximum(i_d, 1e-30)), vgs)
    valid = i_d > 1e-12
    gmax = float(np.max(gmid[valid]))
    kmax = int(np.argmax(np.where(valid, gmid, -1)))
    n = 1.0 / (ut * gmax)
    # first point above the plateau where gm/ID <= 2/3 of max; interpolate in VGS
    target = gmax * 2.0 / 3.0
    k = kmax + int(np.argmax(gmid[kmax:] <= target))
    f = (gmid[k - 1] - target) / (gmid[k - 1] - gmid[k])
    vt = vgs[k - 1] + f * (vgs[k] - vgs[k - 1])
    id_vt = float(np.exp(np.interp(vt, vgs, np.log(i_d))))
    i_s = id_vt / 3.0
    i_sq = i_s * l / w
    return gmid, dict(n=n, vt=vt, i_sq=i_sq, gmax=gmax)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gmid")
    ap.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    a = ap.parse_args()
    bdir = pathlib.Path(a.out)
    bdir.mkdir(parents=True, exist_ok=True)
    (bdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {OSDI}/psp103.osdi\nosdi {OSDI}/r3_cmc.osdi\n")
    summary = []
    for dev in ("nmos", "pmos"):
        for temp in TEMPS:
            vgs, ids, names = run(dev, temp, bdir, a.ngspice)
            with open(bdir / f"{dev}_{temp}.csv", "w", newline="") as f:
                cw = csv.writer(f)
                cw.writerow(["L_um", "W_um", "VGS_V", "ID_A", "gm_ID_per_V", "if", "VT_V"])
                for j, (l, w) in enumerate(names):
                    gmid, p = extract(vgs, ids[:, j], l, w, temp)
                    summary.append(dict(device=dev, T_C=temp, L_um=l, W_um=w, **p))
                    inv = ids[:, j] / (p["i_sq"] * w / l)
                    for k in range(1, len(vgs)):  # skip VGS = 0 (one-sided derivative)
                        cw.writerow([l, w, f"{vgs[k]:.3f}", f"{ids[k, j]:.5e}", f"{gmid[k]:.4f}",
                                     f"{inv[k]:.4e}", f"{p['vt']:.4f}"])
    with open(bdir / "summary.csv", "w", newline="") as f:
        cw = csv.writer(f)
        cw.writerow(["device", "T_C", "L_um", "W_um", "I_SQ_nA", "VT_V", "n", "gmid_max_per_V"])
        for s in summary:
            cw.writerow([s["device"], s["T_C"], s["L_um"], s["W_um"], f"{s['i_sq'] * 1e9:.3f}",
                         f"{s['vt']:.4f}", f"{s['n']:.3f}", f"{s['gmax']:.2f}"])
    rows = ["gm/ID summary, mos_tt, |VDS| = 0.6 V, W = 1 um (tools/gmid.py; I_SQ and VT at if = 3,",
            "gm/ID = 2/3 of its weak-inversion maximum; PMOS values are magnitudes)",
            f"{'dev':5} {'T_C':>4} {'L_um':>6} {'I_SQ_nA':>9} {'VT_V':>7} {'n':>6} {'gmid_max':>9}"]
    for s in summary:
        if s["W_um"] == 1.0:
            rows.append(f"{s['device']:5} {s['T_C']:>4} {s['L_um']:>6} {s['i_sq'] * 1e9:>9.2f} "
                        f"{s['vt']:>7.4f} {s['n']:>6.3f} {s['gmax']:>9.2f}")
    (bdir / "summary.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))


if __name__ == "__main__":
    main()
