#!/usr/bin/env python3
"""Plots of the datasheet from the runs that `make datasheet` leaves in build/datasheet/."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def table(path: Path, columns: int) -> np.ndarray:
    if not path.is_file():
        sys.exit(f"datasheet: {path}: no such file")
    rows = [ln.split() for ln in path.read_text().splitlines()[1:] if ln.strip()]
    data = np.array(rows, dtype=float)
    if data.ndim != 2 or data.shape[1] != columns:
        sys.exit(f"datasheet: {path}: expected {columns} columns")
    return data


def curve(path: Path) -> dict:
    if not path.is_file():
        sys.exit(f"datasheet: {path}: no such file")
    with open(path) as f:
        rows = list(csv.DictReader(f))
    return {k: np.array([float(r[k]) for r in rows]) for k in rows[0]}


def levels(runs: Path, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        d = table(runs / f"model_{corner}" / "spec" / "model" / corner / "model_sense.txt", 5)
        d = d[np.argsort(d[:, 0])]
        ax.plot(d[:, 0], d[:, 1], "C0" + style, label=f"VPTAT {corner}")
        ax.plot(d[:, 0], d[:, 2], "C1" + style, label=f"VNTC {corner}")
    ax.axhspan(0.5, 0.8, color="0.93", zorder=0)
    ax.set_xlim(0, 70)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("level (V)")
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def trim_error(runs: Path, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    worst = 0.0
    for corner, color in zip(CORNERS, ("C0", "C2", "C3")):
        folders = sorted((runs / f"model_mm_{corner}" / "spec" / "model").glob(f"{corner}_sample_*"))
        if not folders:
            sys.exit(f"datasheet: no mismatch samples of {corner} under {runs}")
        for k, folder in enumerate(folders):
            c = curve(folder / "model_curve.csv")
            worst = max(worst, float(np.max(np.abs(c["trim_err_c"]))))
            ax.plot(c["temp_c"], c["trim_err_c"], color, lw=0.6, alpha=0.6,
                    label=f"{corner}, {len(folders)} samples" if k == 0 else None)
    ax.axhline(2.0, color="k", lw=0.8, ls="--")
    ax.axhline(-2.0, color="k", lw=0.8, ls="--")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("error after trim (C)")
    ax.set_title(f"model, worst {worst:.2f} C", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def supply_current(runs: Path, out: Path) -> None:
    d = table(runs / "convert" / "spec" / "convert" / "tt" / "convert_t27" / "run.txt", 5)
    t, i = d[:, 0], -d[:, 4]
    keep = t > 0.1e-3
    mean = np.trapezoid(i[keep], t[keep]) / (t[keep][-1] - t[keep][0])
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(t[keep] * 1e3, i[keep] * 1e6, lw=0.5)
    ax.axhline(mean * 1e6, color="C3", lw=0.8, label=f"mean {mean * 1e6:.3f} uA")
    ax.legend(fontsize=7, loc="upper right")
    ax.set_yscale("log")
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("VDDA current (uA)")
    # convert's nominal runs at tt convert sensor 1, then the remote head (benches/convert.py)
    ax.set_title("tt, 1.2 V, 27 C, sensor 1 then the remote head, PERIODS = 4", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    levels(args.runs, args.out / "datasheet_levels.png")
    trim_error(args.runs, args.out / "datasheet_trim_error.png")
    supply_current(args.runs, args.out / "datasheet_supply_current.png")
