#!/usr/bin/env python3
"""Plots of the README"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from nitka import model  # noqa: E402


def newest(top, pattern):
    found = sorted(Path(top).glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"no {pattern} under {top}; run the bench at tt first")
    return found[-1]


def rows(path):
    with open(path) as table:
        return list(csv.DictReader(table))


def save(figure, bench, target, run):
    note = f"{bench} bench at tt, {run}, drawn by tools/plots.py"
    figure.text(0.01, 0.01, note, fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def tuning(source, target, run):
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
    save(figure, "vco", target, run)


def lock(source, target, run):
    source = Path(source)
    print(f"settling run from {source}")
    settle = rows(source)
    transistor = rows(source.parent / "transistor.csv")
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 7), dpi=100)

    # settling run over its whole length
    time = [float(row["time_ns"]) for row in settle]
    upper.plot(time, [float(row["error_ps"]) for row in settle], lw=1)
    upper.axhspan(-25, 25, color="0.9", zorder=0)
    upper.set_ylabel("fb - ref (ps)")
    upper.set_title("Settling run: PFD, pumps, filter and bias on transistors,\n"
                    "behavioural oscillator and divider, tt, extracted pumps", fontsize=9)

    # transistor run against the model
    time = [float(row["time_ns"]) for row in transistor]
    middle.plot(time, [float(row["error_ps"]) for row in transistor], marker=".", lw=1, label="transistors")
    if all(row["model_ps"] for row in transistor):
        middle.plot(time, [float(row["model_ps"]) for row in transistor], lw=1, label="loop model")
    middle.set_ylabel("fb - ref (ps)")
    middle.set_title("Transistor run: every block on transistors, tt, extracted pumps", fontsize=9)
    middle.legend(fontsize=8)

    # control voltages of the settling run
    time = [float(row["time_ns"]) for row in settle]
    lower.plot(time, [float(row["vprop_v"]) for row in settle], label="vprop")
    lower.plot(time, [float(row["vint_v"]) for row in settle], label="vint")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("settling run (V)")
    lower.legend(fontsize=8)
    save(figure, "loop", target, run)


def main(top, out, run):
    out = Path(out)
    tuning(newest(top, "*/spec/vco/tt/tuning.csv"), out / "tuning.png", run)
    lock(newest(top, "*/spec/loop/tt/lock.csv"), out / "lock.png", run)
    phase_noise = newest(top, "*/spec/model/tt/params.json").parent
    print(f"phase noise by source from {phase_noise}")
    model.plot_run(phase_noise, out / "phase_noise.png")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plots.py SIGNOFF_FOLDER OUTPUT_FOLDER 'RUN, for example CI run of 1a2b3c4'")
    main(*sys.argv[1:4])
