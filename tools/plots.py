#!/usr/bin/env python3
"""Plots of the README"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def newest(top, pattern):
    found = sorted(Path(top).glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"no {pattern} under {top}; run the bench at tt first")
    return found[-1]


def rows(path):
    with open(path) as table:
        return list(csv.DictReader(table))


def save(figure, bench, target):
    note = f"{bench} bench (signoff sim signoff/nitka.toml {bench} --corner tt), drawn by tools/plots.py"
    figure.text(0.01, 0.01, note, fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def tuning(source, target):
    print(f"tuning curves from {source}")
    curves = {}
    for row in rows(source):
        curves.setdefault(int(row["band"]), []).append((float(row["vint_v"]), float(row["f_ghz"])))
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for band, points in sorted(curves.items()):
        points.sort()
        axes.plot([v for v, _ in points], [f for _, f in points], color="C0" if band % 2 else "C1", lw=1)
    axes.axhspan(5.0, 5.2, color="0.9", zorder=0)
    axes.set_xlabel("vint (V), vprop at vdd/2")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("VCO bands 0 to 31, tt, schematic")
    save(figure, "vco", target)


def lock(source, target):
    print(f"lock transient from {source}")
    table = rows(source)
    time = [float(row["time_ns"]) for row in table]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    upper.plot(time, [float(row["error_ps"]) for row in table], marker=".", lw=1)
    upper.axhspan(-25, 25, color="0.9", zorder=0)
    upper.set_ylabel("fb - ref at the PFD (ps)")
    upper.set_title("Closed loop on transistors, tt, schematic")
    lower.plot(time, [float(row["vprop_v"]) for row in table], label="vprop")
    lower.plot(time, [float(row["vint_v"]) for row in table], label="vint")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("control voltage (V)")
    lower.legend()
    save(figure, "loop", target)


def main(top, out):
    out = Path(out)
    tuning(newest(top, "*/spec/vco/tt/tuning.csv"), out / "tuning.png")
    lock(newest(top, "*/spec/loop/tt/lock.csv"), out / "lock.png")


if __name__ == "__main__":
    main(*sys.argv[1:3])
