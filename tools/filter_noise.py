#!/usr/bin/env python3
"""Oscillator noise with the tail filter tuned and detuned"""

import csv
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nitka import characterise, measure, noise, spice  # noqa: E402

TARGET = 5.2e9
DETUNED = 0.6e-9
VCO_RUN = ROOT / "build" / "signoff" / "nitka.sim.vco" / "spec" / "vco" / "tt"
FOLDER = ROOT / "build" / "filter_noise"
PLOT = ROOT / "doc" / "phase_noise_vco.png"
SHARE_OFFSETS = (1e6, 100e3)
LABELS = {"tuned": "as built", "detuned": f"{DETUNED * 1e9:g} nH"}


def target_band(run):
    """Band whose frequency at vint 0.6 V lies nearest TARGET in the vco bench's tuning table."""
    path = run / "tuning.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: no tuning table; run the vco bench at tt first")
    with open(path) as table:
        rows = [row for row in csv.DictReader(table) if row["vint_v"] == "0.60"]
    if not rows:
        raise SystemExit(f"{path}: no row at vint 0.60 V")
    best = min(rows, key=lambda row: abs(float(row["f_ghz"]) * 1e9 - TARGET))
    return int(best["band"])


def detuned_osc(folder):
    """A copy of the oscillator with the filter coil back at its old value, found before the blocks."""
    text = (ROOT / "blocks" / "osc.sp").read_text()
    text, count = re.subn(r"^(Xfilter\s+tail\s+cs\s+vss\s+coil\s+l=)\S+", rf"\g<1>{DETUNED * 1e9:g}n", text,
                          flags=re.M)
    if count != 1:
        raise SystemExit("the filter coil line was not found in blocks/osc.sp")
    (folder / "blocks").mkdir(parents=True, exist_ok=True)
    (folder / "blocks" / "osc.sp").write_text(text)


def share(result, sources, offset):
    """Share of the total phase noise at offset that the listed sources' flicker gives."""
    log_offsets = np.log10(result["offset_hz"])
    total = noise.power_sum([np.interp(np.log10(offset), log_offsets, values)
                             for values in result["parts"].values()])
    part = noise.power_sum([np.interp(np.log10(offset), log_offsets, result["flicker"][name])
                            for name in sources if name in result["flicker"]])
    return float(10 ** ((part - total) / 10))


def plot(results, band, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=90)
    names = sorted({name for result in results.values() for name in result["parts"]},
                   key=lambda name: -max(np.max(result["parts"].get(name, [-300])) for result in results.values()))
    colours = dict(zip(names, plt.rcParams["axes.prop_cycle"].by_key()["color"] * 2))
    for case, style in zip(results, ("-", "--")):
        result = results[case]
        offsets = np.array(result["offset_hz"])
        for name in names:
            if name in result["parts"] and name != "other":
                axes.semilogx(offsets, result["parts"][name], style, color=colours[name], linewidth=1,
                              label=name if style == "-" else None)
        total = noise.power_sum(list(result["parts"].values()))
        axes.semilogx(offsets, total, style, color="black", linewidth=1.6, label=f"total, {LABELS[case]}")
    axes.axhline(-105, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlim(1e3, 1e9)
    axes.set_ylim(-180, -40)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    carrier = results["tuned"]["carrier_hz"]
    axes.set_title(f"Oscillator at tt, band {band}, {carrier / 1e9:.3f} GHz: estimate from kicks and .noise\n"
                   f"solid: filter coil as built, dashed: {DETUNED * 1e9:g} nH", fontsize=9)
    figure.text(0.01, 0.01, "schematic, tools/filter_noise.py", fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # keep the file small with a palette of 64 colours
    from PIL import Image
    Image.open(path).convert("RGB").quantize(64).save(path, optimize=True)


def main(run=VCO_RUN):
    run = Path(run)
    for name in ("header.spice", "cells.spice"):
        if not (run / name).is_file():
            raise SystemExit(f"{run / name}: missing; run the vco bench at tt first")
    os.environ["SIGNOFF_HEADER"] = str(run / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(run / "cells.spice")
    vdd = float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", (run / "header.spice").read_text(), re.M).group(1))
    band = target_band(run)
    print(f"tail filter tuned and detuned at tt, band {band}, from {run}", flush=True)

    results = {}
    for case in ("tuned", "detuned"):
        folder = FOLDER / case
        folder.mkdir(parents=True, exist_ok=True)
        if case == "detuned":
            detuned_osc(folder / noise.SUBFOLDER)
        elif (folder / noise.SUBFOLDER / "blocks").exists():
            raise SystemExit(f"{folder / noise.SUBFOLDER / 'blocks'} would shadow the design's blocks; remove it")
        print(f"{case}:", flush=True)
        levels = characterise.bias_levels(folder, vdd)
        results[case] = noise.oscillator_noise(folder, vdd, levels, band, levels.vmid)
        (folder / "result.json").write_text(json.dumps(results[case], indent=1))

    for case, result in results.items():
        for offset in SHARE_OFFSETS:
            mirror = share(result, ["tail mirror"], offset)
            both = share(result, ["tail mirror", "bias"], offset)
            print(f"{case}: at {offset / 1e3:g} kHz the tail mirror's flicker gives {mirror * 100:.1f}% of the "
                  f"phase noise, with the bias block's {both * 100:.1f}%", flush=True)
    plot(results, band, PLOT)
    print(f"wrote {PLOT}, cpu {spice.cpu_seconds():.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"filter noise failed: {error}", file=sys.stderr)
        sys.exit(1)
