#!/usr/bin/env python3
"""Oscillator drift after calibration"""

import itertools
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from nitka import measure, oscillator, spice  # noqa: E402
import vco  # noqa: E402

TEMPERATURES = (-40, 27, 125)
TARGETS = (5.0e9, 5.2e9)
KVI_GUESS = 160e6
TOLERANCE = 0.5e6
ITERATIONS = 6
IVCO_LEAST = 50e-6
# Measure over 1.2 ns, so that five rising edges fall in the window down to 4.6 GHz.
WINDOW = 1.2e-9


def header(folder, temperature):
    """The corner's header with its temperature replaced."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    line = f".temp {temperature}"
    if re.search(r"^\s*\.temp\b", text, re.M | re.I):
        text = re.sub(r"^\s*\.temp\b.*$", line, text, flags=re.M | re.I)
    else:
        text += f"\n{line}\n"
    path = folder / f"header_{temperature}.spice"
    path.write_text(text)
    return path


def deck(header_path, vdd, temperature):
    """Oscillator fed by the bias block, ivco and vvar both, as on the chip, with band and vint set by
    alter before each run."""
    return oscillator.deck(vdd, None, title=f"oscillator drift bench at {temperature} C", header=header_path,
                           feed="metered bias", band=0, vint=f"{vdd / 2:.4f}", vprop=vdd / 2, driver="inverter",
                           enable=0, start="ic", wires={"vint": "15f", "vprop": "15f", "vvar": "30f"},
                           vprop_meter=None, aux=True)


class Oscillator:
    """Frequency at one band, vint and temperature, each point a run of its own and kept.

    The deck of each temperature is loaded once into one ngspice session, because loading the kit costs
    about 0.5 CPU-s, an eighth of a run.
    """

    VECTORS = "v(xosc.outp) v(xosc.outn) i(vivco) v(vvar)"

    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        self.session = spice.Session(folder)
        self.session.commands("init", ["set wr_singlescale", "set wr_vecnames"])
        for temperature in TEMPERATURES:
            name = circuit_name(temperature)
            self.session.load(deck(header(folder, temperature), vdd, temperature), name)
            self.session.commands(name, [f"save {self.VECTORS}"])
        self.known = {}

    def frequency(self, temperature, band, vint):
        key = (temperature, band, round(vint, 4))
        if key in self.known:
            return self.known[key]
        name = f"osc_t{temperature}_b{band:02d}_v{vint:.4f}".replace("-", "m")
        self.session.select(circuit_name(temperature))
        control = oscillator.band_alters(band, self.vdd) + [
            f"alter vvint dc={vint:.4f}",
            vco.transient(vco.SETTLE + WINDOW, vco.band_ceiling(band)),
            f"wrdata {self.folder / name}.txt {self.VECTORS}",
            "destroy all"]
        self.session.run(name, control)
        time, wave = measure.read_wrdata(self.folder / f"{name}.txt")
        ivco = measure.average(time, wave["i(vivco)"], vco.SETTLE, time[-1])
        if ivco < IVCO_LEAST:
            raise measure.MeasureError(f"{name}: ivco is {ivco * 1e6:.1f} uA, the bias did not start")
        tank = wave["v(xosc.outp)"] - wave["v(xosc.outn)"]
        frequency = measure.frequency(time, tank, 0.0, start=vco.SETTLE)
        vvar = measure.average(time, wave["v(vvar)"], vco.SETTLE, time[-1])
        print(f"  {temperature:4d} C band {band:2d} vint {vint:.4f} V: {frequency / 1e9:.4f} GHz"
              f" (ivco {ivco * 1e6:.1f} uA, vvar {vvar:.3f} V)", flush=True)
        self.known[key] = frequency
        return frequency


def circuit_name(temperature):
    return f"osc_t{temperature}".replace("-", "m")


def search_band(oscillator, temperature, target, vmid):
    """Binary search at vint = vmid, then the nearer of the two bracketing bands."""
    low, high = 0, vco.BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if oscillator.frequency(temperature, middle, vmid) > target:
            low = middle
        else:
            high = middle
    frequencies = {band: oscillator.frequency(temperature, band, vmid) for band in (low, high)}
    if not frequencies[high] <= target <= frequencies[low]:
        raise measure.MeasureError(f"no band brackets {target / 1e9:.1f} GHz at {temperature} C")
    return min((low, high), key=lambda band: abs(frequencies[band] - target))


def hold_target(oscillator, temperature, band, target, vmid):
    """Secant search for the vint that holds the target in this band, clamped to 0 V and vdd."""
    points = [(vmid, oscillator.frequency(temperature, band, vmid))]
    vint = vmid + (target - points[0][1]) / KVI_GUESS
    for _ in range(ITERATIONS):
        vint = min(max(vint, 0.0), oscillator.vdd)
        if vint == points[-1][0]:
            break
        points.append((vint, oscillator.frequency(temperature, band, vint)))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(f1 - target) < TOLERANCE or f1 == f0:
            break
        vint = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
    vint, frequency = points[-1]
    return vint, abs(frequency - target) < TOLERANCE


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vmid = vdd / 2
    print(f"drift bench at {corner}, vdd {vdd} V, {', '.join(map(str, TEMPERATURES))} C", flush=True)
    oscillator = Oscillator(folder, vdd)

    # calibrate at one temperature, hold the target at each other one
    cases = []
    for target in TARGETS:
        for start, other in itertools.permutations(TEMPERATURES, 2):
            print(f"searching the band for {target / 1e9:.1f} GHz at {start} C", flush=True)
            band = search_band(oscillator, start, target, vmid)
            print(f"holding {target / 1e9:.1f} GHz in band {band} at {other} C", flush=True)
            vint, reached = hold_target(oscillator, other, band, target, vmid)
            change = oscillator.frequency(other, band, vmid) - oscillator.frequency(start, band, vmid)
            cases.append((target, start, other, band, vint, reached, change))

    # summarise the cases
    print("target  from    to  band  vint      change at vmid", flush=True)
    for target, start, other, band, vint, reached, change in cases:
        note = "" if reached else "  (not reached within 0 V to vdd)"
        print(f"{target / 1e9:.1f} GHz {start:4d} {other:4d}  {band:4d}  {vint:.3f} V"
              f"  {change / 1e6:+7.1f} MHz{note}", flush=True)
    figures = {"vint_low_v": min(case[4] for case in cases),
               "vint_high_v": max(case[4] for case in cases),
               "drift_mhz": max(abs(case[6]) for case in cases) / 1e6,
               "bench_cpu_s": spice.cpu_seconds()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
