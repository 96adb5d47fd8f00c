#!/usr/bin/env python3
"""Oscillator tuning bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nitka import characterise, measure, oscillator, spice  # noqa: E402

BANDS = 32
VINT = (0.35, 0.6, 0.85)
F_TARGET = 5.0e9
PROP_STEP = 0.05

SETTLE = 1.5e-9
WINDOW = 1.2e-9
RAMP = 0.1e-9
CHARGE_WAIT = 20e-9

EDGE = 50e-12
STARTUP_STOP = 25e-9
STRESS_STOP = 21e-9
F_FASTEST = 5.9e9
F_LOWEST_TOP = 4.9e9

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

def step_time(fastest):
    """Largest time step that keeps 50 points a cycle of the fastest clock."""
    return 1.0 / (50 * fastest)


def deck(vdd, vvar, band, vint, vprop, enable, control, kick=False):
    """The oscillator on an ideal tail mirror and a vvar source, its loads and enable on aux, and both
    supplies at the header's vdd parameter."""
    return oscillator.deck(vdd, control, title="oscillator bench", feed="mirror", vvar=vvar, band=band,
                           vint=vint, vprop=vprop, driver="inverter", enable=enable,
                           start="kick" if kick else "ic", wires={"vint": "15f", "vprop": "15f"},
                           vprop_meter="oscillator", aux=True, supply="{vdd}")


def varactor_bias(folder, vdd):
    """vvar at the bias block's own operating point, which the oscillator's gates do not load."""
    log = spice.run(f"""* varactor bias
{spice.includes()}Vdd vdd 0 {vdd}
Xbias vdd vdd vdd vdd vdd vcm vvar vmid vlo vhi vdd 0 bias
.control
op
let vvar_v = v(vvar)
print vvar_v
.endc
.end
""", folder, "vvar")
    found = re.search(r"^vvar_v\s*=\s*(\S+)", log, re.M)
    if not found:
        raise measure.MeasureError("the bias block gave no vvar")
    vvar = float(found.group(1))
    print(f"vvar {vvar:.4f} V from the bias block", flush=True)
    return vvar


def transient(stop, fastest=F_FASTEST):
    return oscillator.transient(stop, step_time(fastest))


def band_ceiling(band):
    """Frequency that no corner reaches in this band, for the time step."""
    return F_FASTEST - band * (F_FASTEST - F_LOWEST_TOP) / (BANDS - 1)


def tuning(folder, vdd, vvar):
    """Frequency of every band at each vint, one transient from its own operating point each."""
    stop = SETTLE + WINDOW
    control = ["save v(xosc.outp) v(xosc.outn)"]
    for band in range(BANDS):
        control += oscillator.band_alters(band, vdd)
        for column, vint in enumerate(VINT):
            control += [f"alter vvint dc={vint}",
                        transient(stop, band_ceiling(band)),
                        f"wrdata tune_{band:02d}_{column}.txt v(xosc.outp) v(xosc.outn)",
                        "destroy all"]
    print(f"tuning {BANDS} bands at vint {', '.join(f'{v:g}' for v in VINT)} V", flush=True)
    spice.run(deck(vdd, vvar, 0, VINT[0], vdd / 2, 0, "\n".join(control)), folder, "tuning")

    table = np.zeros((BANDS, len(VINT)))
    for band in range(BANDS):
        for column in range(len(VINT)):
            table[band, column] = settled_frequency(folder / f"tune_{band:02d}_{column}.txt")
        print(f"  band {band:2d}: " + " ".join(f"{f / 1e9:.4f}" for f in table[band]) + " GHz",
              flush=True)
    return table


def settled_frequency(path):
    time, wave = measure.read_wrdata(path)
    tank = wave["v(xosc.outp)"] - wave["v(xosc.outn)"]
    return measure.frequency(time, tank, 0.0, start=SETTLE)


def band_figures(table):
    """Range, steps, spans and overlaps of the tuning table (rows are bands, high to low)."""
    low, middle, high = table[:, 0], table[:, 1], table[:, 2]
    spans = high - low
    if np.any(spans <= 0):
        raise measure.MeasureError("a band does not rise with vint")
    steps = middle[:-1] - middle[1:]
    overlaps = (high[1:] - low[:-1]) / np.minimum(spans[:-1], spans[1:])
    return {"fmin_ghz": table.min() / 1e9,
            "fmax_ghz": table.max() / 1e9,
            "overlap_min_pct": 100 * overlaps.min(),
            "step_max_mhz": steps.max() / 1e6,
            "span_min_mhz": spans.min() / 1e6}


def target_band(table):
    """Band whose vint window holds F_TARGET nearest its middle, and the vint for it."""
    best = None
    for band, row in enumerate(table):
        if not row[0] <= F_TARGET <= row[2]:
            continue
        vint = float(np.interp(F_TARGET, row, VINT))
        if best is None or abs(vint - VINT[1]) < abs(best[1] - VINT[1]):
            best = (band, vint)
    if best is None:
        raise measure.MeasureError(f"no band holds {F_TARGET / 1e9:.3f} GHz")
    return best


def netlist_text():
    """The listed cells and the oscillator parent, with the files they include."""
    text = ""
    pending = [Path(os.environ["SIGNOFF_NETLIST"]), ROOT / "blocks" / "osc.sp"]
    seen = set()
    while pending:
        path = pending.pop().resolve()
        if path in seen:
            continue
        seen.add(path)
        content = path.read_text()
        text += content + "\n"
        for name in re.findall(r"^\s*\.include\s+(\S+)", content, re.M | re.I):
            name = name.strip("'\"")
            for base in (path.parent, ROOT):
                if (base / name).is_file():
                    pending.append(base / name)
                    break
    return text


def mosfets(instance, ports, cell):
    """Every kit MOSFET under one instance, with its four terminals as ngspice node names."""
    cells = {}
    current = None
    for line in netlist_text().lower().replace("\n+", " ").splitlines():
        fields = line.split(";")[0].split(" $")[0].split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            current = fields[1]
            cells[current] = (fields[2:], [])
        elif fields[0] == ".ends":
            current = None
        elif current and fields[0].startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            cells[current][1].append((fields[0], nodes[:-1], nodes[-1]))
    if cell not in cells:
        raise measure.MeasureError(f"cell {cell} is not in the netlist")

    found = []

    def walk(name, binding, model):
        subckt_ports, instances = cells[model]
        local = dict(zip(subckt_ports, binding))
        for child, nodes, child_model in instances:
            resolved = [local.get(node, f"{name}.{node}") for node in nodes]
            if child_model in KIT_MOS:
                found.append((f"{name}.{child}", resolved))
            elif child_model in cells:
                walk(f"{name}.{child}", resolved, child_model)

    walk(instance, ports, cell)
    if not found:
        raise measure.MeasureError("no kit MOSFET found under the oscillator")
    return found


def vector(node):
    return f"v({node})"


def peak_device_voltage(time, wave, devices):
    """Largest voltage between any two terminals of any MOSFET, and where it is."""
    worst = (0.0, "")
    zero = np.zeros_like(time)
    for name, nodes in devices:
        traces = [zero if node == "0" else wave[vector(node)] for node in nodes]
        for first in range(4):
            for second in range(first + 1, 4):
                peak = float(np.max(np.abs(traces[first] - traces[second])))
                if peak > worst[0]:
                    worst = (peak, f"{name} {nodes[first]} to {nodes[second]}")
    return worst


def proportional(folder, vdd, vvar, band, vint):
    """Kvp, the capacitance on vprop, tail current and supply power at the target band."""
    centre = vdd / 2
    levels = (centre - PROP_STEP, centre, centre + PROP_STEP)
    control = ["save v(xosc.outp) v(xosc.outn) i(vdd) l.xosc.xfilter.lser#branch"]
    for index, level in enumerate(levels):
        control += [f"alter vvprop dc={level:.4f}", transient(SETTLE + WINDOW),
                    f"wrdata prop_{index}.txt v(xosc.outp) v(xosc.outn) i(vdd)"
                    " l.xosc.xfilter.lser#branch",
                    "destroy all"]
    print(f"stepping vprop by {PROP_STEP * 1e3:.0f} mV in band {band}", flush=True)
    spice.run(deck(vdd, vvar, band, vint, centre, 0, "\n".join(control)), folder, "prop")
    frequencies = [settled_frequency(folder / f"prop_{index}.txt") for index in range(3)]
    time, wave = measure.read_wrdata(folder / "prop_1.txt")
    start, end = SETTLE, SETTLE + WINDOW

    # The varactor gates settle through their bias resistors for several nanoseconds after
    # a step, so the charge is counted over CHARGE_WAIT.
    ramp = (f"PWL(0 {levels[0]:.4f} {SETTLE:.4e} {levels[0]:.4f} "
            f"{SETTLE + RAMP:.4e} {levels[2]:.4f})")
    stop = SETTLE + RAMP + CHARGE_WAIT
    control = "\n".join(["save v(xosc.outp) v(xosc.outn) i(vammeter)", transient(stop),
                         "wrdata charge.txt v(xosc.outp) v(xosc.outn) i(vammeter)"])
    spice.run(deck(vdd, vvar, band, vint, ramp, 0, control), folder, "charge")
    charge_time, charge_wave = measure.read_wrdata(folder / "charge.txt")
    period = 1.0 / frequencies[1]
    charge = characterise.cumulative_charge(charge_time, charge_wave["i(vammeter)"])
    before = measure.average(charge_time, charge, SETTLE - period, SETTLE)
    after = measure.average(charge_time, charge, stop - period, stop)
    return {"kvp_mhz_v": (frequencies[2] - frequencies[0]) / (2 * PROP_STEP) / 1e6,
            "cvprop_ff": (after - before) / (2 * PROP_STEP) * 1e15,
            "tail_ma": measure.average(time, wave["l.xosc.xfilter.lser#branch"], start, end) * 1e3,
            "osc_power_mw": -measure.average(time, wave["i(vdd)"], start, end) * vdd * 1e3}


def enabled_run(folder, vdd, vvar, band, vint, stop, name, devices):
    """Oscillator enabled at EN_EDGE, with every MOSFET terminal saved."""
    enable = f"PWL(0 {vdd} {oscillator.EN_EDGE:.4e} {vdd} {oscillator.EN_EDGE + EDGE:.4e} 0)"
    nodes = " ".join(vector(node) for node in
                     sorted({node for _, terminals in devices for node in terminals if node != "0"}))
    control = "\n".join([f"save v(en) v(xosc.outp) v(xosc.outn) {nodes}", transient(stop),
                         f"wrdata {name}.txt v(en) v(xosc.outp) v(xosc.outn) {nodes}"])
    spice.run(deck(vdd, vvar, band, vint, vdd / 2, enable, control, kick=True), folder, name)
    time, wave = measure.read_wrdata(folder / f"{name}.txt")
    return time, wave


def startup(folder, vdd, vvar, devices):
    """Time from enable to 90% of the final swing in the lowest band, at the bottom of vint."""
    print(f"starting the oscillator in band {BANDS - 1}", flush=True)
    time, wave = enabled_run(folder, vdd, vvar, BANDS - 1, VINT[0], STARTUP_STOP, "startup", devices)
    tank = wave["v(xosc.outp)"] - wave["v(xosc.outn)"]
    enable = measure.crossings(time, wave["v(en)"], vdd / 2)
    if len(enable) == 0:
        raise measure.MeasureError("enable never rose")
    cycles, peaks = characterise.envelope(time, tank)
    final = np.mean(peaks[cycles > time[-1] - 2e-9])
    reached = cycles[(peaks >= 0.9 * final) & (cycles > enable[0])]
    if len(reached) == 0:
        raise measure.MeasureError("the swing never reached 90% of its final value")
    return (reached[0] - enable[0]) * 1e9, peak_device_voltage(time, wave, devices)


def clock_swing(time, clock, vdd):
    """Lowest cycle high less the highest cycle low, over the cycles of the trace."""
    edges = measure.crossings(time, clock, vdd / 2)
    if len(edges) < 3:
        raise measure.MeasureError("a buffer output does not toggle")
    highs, lows = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time < end)
        highs.append(np.max(clock[inside]))
        lows.append(np.min(clock[inside]))
    return min(highs) - max(lows)


def stress(folder, vdd, vvar, devices):
    """Device voltages in the highest band at the top of vint, start-up included, and the
    smallest buffer output swing in the last nanosecond as a share of vdd."""
    print("starting the oscillator in band 0 for device voltages", flush=True)
    time, wave = enabled_run(folder, vdd, vvar, 0, VINT[2], STRESS_STOP, "stress", devices)
    last = time > time[-1] - 1e-9
    swing = min(clock_swing(time[last], wave[vector(name)][last], vdd)
                for name in ("ckd", "ckp", "ckn"))
    return peak_device_voltage(time, wave, devices), 100 * swing / vdd


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"oscillator bench at {corner}, vdd {vdd} V", flush=True)

    # take vvar from the bias block
    vvar = varactor_bias(folder, vdd)
    figures = {"vvar_v": vvar}

    # tune every band
    table = tuning(folder, vdd, vvar)
    figures.update(band_figures(table))
    with open(folder / "tuning.csv", "w") as output:
        output.write("band,vint_v,f_ghz\n")
        for band, row in enumerate(table):
            for vint, frequency in zip(VINT, row):
                output.write(f"{band},{vint:.2f},{frequency / 1e9:.5f}\n")

    # find 5.0 GHz and step vprop there
    band, vint = target_band(table)
    print(f"{F_TARGET / 1e9:.1f} GHz sits in band {band} at vint {vint:.3f} V", flush=True)
    figures["band_5g0"] = band
    figures["vint_5g0_v"] = vint
    figures["kvi_mhz_v"] = (table[band, 2] - table[band, 0]) / (VINT[2] - VINT[0]) / 1e6
    figures["span_5g0_mhz"] = (table[band, 2] - table[band, 0]) / 1e6
    figures.update(proportional(folder, vdd, vvar, band, vint))

    # start up, then stress the devices in the top band
    ports = ["vint", "vprop", "b0", "b1", "b2", "b3", "b4", "en", "ibias", "vvar",
             "ckd", "ckp", "ckn", "vdd", "0"]
    devices = mosfets("xosc", ports, "osc")
    figures["startup_ns"], worst = startup(folder, vdd, vvar, devices)
    top, figures["clock_swing_pct"] = stress(folder, vdd, vvar, devices)
    worst = max(worst, top)
    print(f"  highest device voltage {worst[0]:.3f} V on {worst[1]}", flush=True)
    figures["vmax_device_v"] = worst[0]

    figures["bench_cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
