#!/usr/bin/env python3
"""PFD and pump bench"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nitka import measure, oscillator, pumps, spice  # noqa: E402
from nitka.characterise import bias_levels  # noqa: E402

DIVIDE = 2
# The ends of vint's window, where the pumps' headroom is least. A middle point costs a third more time,
# and its zero lay between those of the ends in the runs that had one.
VINT = (0.35, 0.85)

# oscillator runs
# Kv rises as the cube of the frequency, so the gains are taken in the band nearest 5.2 GHz.
F_TARGET = 5.2e9
TANK_STEP = 4e-12
OSC_SETTLE = 1.0e-9
OSC_STOP = 2.2e-9
PROP_STEP = 0.05
BANDS = 32

# pump runs
# fb at these offsets from its source reaches the PFD about 8 ps later, so the pair straddles the zeros
# met at every corner so far (-25 to +10 ps)
OFFSETS = (-18e-12, 2e-12)
# Extrapolating the charge line further than this from the measured offsets would lean on the UP and
# DN currents being equal, so the vint is run again around its estimate.
REACH = 15e-12


# measurements

def checked(values):
    if not values:
        raise measure.MeasureError("no values to take the worst of")
    for key, value in values.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"{key}: value is not finite")
    return values


def largest_magnitude(values):
    """Key and signed value of the entry farthest from zero."""
    key = max(checked(values), key=lambda name: abs(values[name]))
    return key, values[key]


def highest(values):
    """Key and value of the largest entry."""
    key = max(checked(values), key=lambda name: values[name])
    return key, values[key]


def spur_dbc(kvp, vprop, kvi, vint, reference, divide):
    """Sideband at the reference offset for FM by two tuning ripples, after a divider.

    vprop and vint are the ripples' complex amplitudes at the reference frequency, so that their
    phases add as the oscillator sees them.
    """
    if kvp <= 0 or kvi <= 0 or reference <= 0 or divide < 1:
        raise measure.MeasureError("gains, reference and divide ratio must be positive")
    beta = abs(kvp * vprop + kvi * vint) / reference
    if not beta > 0:
        raise measure.MeasureError("no ripple at the reference frequency")
    return 20 * math.log10(beta / 2) - 20 * math.log10(divide)


def band_for(target, low_band, low_frequency, high_band, high_frequency):
    """Band whose frequency lies nearest target, with 1/f^2 taken as linear in the band code."""
    if not (low_frequency > 0 and high_frequency > 0 and high_band != low_band):
        raise measure.MeasureError("band estimate needs two bands with positive frequencies")
    slope = (high_frequency ** -2 - low_frequency ** -2) / (high_band - low_band)
    if slope <= 0:
        raise measure.MeasureError("frequency does not fall as the band code rises")
    code = low_band + (target ** -2 - low_frequency ** -2) / slope
    return int(min(max(round(code), 0), BANDS - 1))


def interpolate(cycles, key, offset):
    """Value of key at offset along the line through two cycles."""
    first, last = cycles[0], cycles[-1]
    if len(cycles) < 2 or last["offset"] == first["offset"]:
        raise measure.MeasureError("interpolation needs two cycles at different offsets")
    slope = (last[key] - first[key]) / (last["offset"] - first["offset"])
    return first[key] + slope * (offset - first["offset"])


# oscillator

def oscillator_frequencies(folder, vdd, levels, points, name):
    """Frequency at each (band, vint, vprop) point, one kicked-tank transient each, in one ngspice run."""
    control = ["save v(xosc.outp) v(xosc.outn)"]
    for index, (band, vint, vprop) in enumerate(points):
        control += oscillator.band_alters(band, vdd)
        control += [f"alter vvint dc={vint:.5f}", f"alter vvprop dc={vprop:.5f}",
                    oscillator.transient(OSC_STOP, TANK_STEP),
                    f"wrdata {name}_{index}.txt v(xosc.outp) v(xosc.outn)", "destroy all"]
    spice.run(oscillator.bias_fed(vdd, levels, "\n".join(control)), folder, name)
    result = []
    for index, (band, vint, vprop) in enumerate(points):
        time, wave = measure.read_wrdata(folder / f"{name}_{index}.txt")
        tank = wave["v(xosc.outp)"] - wave["v(xosc.outn)"]
        if np.max(np.abs(tank[time > OSC_SETTLE])) < 0.2:
            raise measure.MeasureError(f"band {band} at vint {vint:.3f} V: the tank does not oscillate")
        frequency = measure.frequency(time, tank, 0.0, start=OSC_SETTLE)
        print(f"  band {band:2d}, vint {vint:.4f} V, vprop {vprop:.4f} V: {frequency / 1e9:.4f} GHz", flush=True)
        result.append(frequency)
    return result


def oscillator_gains(folder, vdd, levels):
    """Band nearest F_TARGET, Kvp at vcm and Kvi over vint's window there, in Hz/V."""
    print(f"finding the band nearest {F_TARGET / 1e9:.1f} GHz", flush=True)
    ends = oscillator_frequencies(folder, vdd, levels, [(0, levels.vmid, levels.vcm),
                                                        (BANDS - 1, levels.vmid, levels.vcm)], "ends")
    band = band_for(F_TARGET, 0, ends[0], BANDS - 1, ends[1])

    print(f"stepping vprop by {PROP_STEP * 1e3:.0f} mV and vint over {VINT[0]} to {VINT[-1]} V in band {band}",
          flush=True)
    points = [(band, levels.vmid, levels.vcm - PROP_STEP), (band, levels.vmid, levels.vcm + PROP_STEP),
              (band, VINT[0], levels.vcm), (band, VINT[-1], levels.vcm)]
    low, high, bottom, top = oscillator_frequencies(folder, vdd, levels, points, "gains")
    kvp = (high - low) / (2 * PROP_STEP)
    kvi = (top - bottom) / (VINT[-1] - VINT[0])
    if not (kvp > 0 and kvi > 0):
        raise measure.MeasureError(f"oscillator gains are not positive: Kvp {kvp:g}, Kvi {kvi:g} Hz/V")
    return band, (low + high) / 2, kvp, kvi


# pumps

def charge_zero(cycles):
    """Zero of the charge line through the cycles, its slope, and how far it lies outside their offsets."""
    measured = [cycle["offset"] for cycle in cycles]
    zero, slope = pumps.zero_offset(measured, [cycle["charge"] for cycle in cycles])
    return zero, slope, max(min(measured) - zero, zero - max(measured))


def lock_offsets(folder, vdd):
    """Zero of the integral pump's charge against the ref-to-fb offset at the PFD's inputs, at each vint.

    One run holds every vint, each with a warm-up cycle and a cycle at each of OFFSETS. The vints whose
    zero lies more than REACH from their two offsets are run again together, around the mean of their
    estimates. Returns, for each vint, the zero, the slope and the two cycles.
    """
    runs = dict(zip(VINT, pumps.pump_runs(folder, vdd, VINT, OFFSETS)))
    far = [vint for vint, cycles in runs.items() if charge_zero(cycles)[2] > REACH]
    if far:
        centre = np.mean([charge_zero(runs[vint])[0] - np.mean([cycle["shift"] for cycle in runs[vint]])
                          for vint in far])
        spacing = OFFSETS[1] - OFFSETS[0]
        print("  the zeros at " + ", ".join(f"{vint:.2f}" for vint in far) + " V lie out of reach", flush=True)
        again = pumps.pump_runs(folder, vdd, far, [centre - spacing / 2, centre + spacing / 2], name="again")
        runs.update(zip(far, again))
    results = {}
    for vint, cycles in runs.items():
        zero, slope, distance = charge_zero(cycles)
        if distance > REACH:
            raise measure.MeasureError(f"vint {vint:.3f} V: the zero at {zero * 1e12:.1f} ps lies "
                                       f"{distance * 1e12:.1f} ps outside the offsets run")
        results[vint] = zero, slope, cycles
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")
    print(f"PFD and pump bench at {corner}, vdd {vdd} V, "
          + (f"mismatch sample {seed}" if seed else "no mismatch"), flush=True)
    # A sample's header must call the kit's mismatch libraries, and a nominal one must not.
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if bool(seed) != bool(re.search(r"^\.lib\s.*_mismatch\s*$", header, re.M)):
        raise measure.MeasureError("the header's mismatch does not agree with SIGNOFF_SEED")

    levels = bias_levels(folder, vdd)
    band, frequency, kvp, kvi = oscillator_gains(folder, vdd, levels)
    print(f"band {band} at {frequency / 1e9:.4f} GHz: Kvp {kvp / 1e6:.1f} MHz/V, Kvi {kvi / 1e6:.1f} MHz/V, "
          f"cpu {spice.cpu_seconds():.0f} s", flush=True)

    # static phase error and ripple at each vint
    print("measuring the integral pump's charge against the ref-to-fb offset", flush=True)
    errors, spurs, figures = {}, {}, {}
    for vint, (zero, slope, cycles) in lock_offsets(folder, vdd).items():
        for cycle in cycles:
            cycle["skew"] = cycle["up"] - cycle["dn"] - cycle["offset"]
        at_zero = {key: interpolate(cycles, key, zero) for key in ("up", "dn", "both", "skew", "vprop", "vint")}
        errors[vint] = zero
        spurs[vint] = spur_dbc(kvp, at_zero["vprop"], kvi, at_zero["vint"], pumps.FREF, DIVIDE)
        on = at_zero["both"]
        print(f"  vint {vint:.2f} V: zero at {zero * 1e12:+.2f} ps ({-at_zero['skew'] * 1e12:+.2f} from the PFD), "
              f"slope {slope * 1e3:.3f} mA, "
              f"both on {on * 1e12:.1f} ps, {abs(at_zero['vprop']) * 1e3:.3f} mV on vprop and "
              f"{abs(at_zero['vint']) * 1e6:.2f} uV on vint at 200 MHz, spur {spurs[vint]:.1f} dBc, "
              f"cpu {spice.cpu_seconds():.0f} s", flush=True)
        label = f"{vint * 100:03.0f}"
        figures[f"offset_{label}_ps"] = zero * 1e12
        figures[f"on_time_{label}_ps"] = on * 1e12
        # Split the zero into the PFD's part, UP lasting longer than DN beyond the offset, and the
        # pumps' part, the width difference that balances the integral pump's charge.
        figures[f"pfd_{label}_ps"] = -at_zero["skew"] * 1e12
        figures[f"pump_{label}_ps"] = (zero + at_zero["skew"]) * 1e12
        figures[f"pump_mismatch_{label}_pct"] = 100 * (zero + at_zero["skew"]) / on
        figures[f"vprop_{label}_mv"] = abs(at_zero["vprop"]) * 1e3
        figures[f"vint_{label}_uv"] = abs(at_zero["vint"]) * 1e6
        figures[f"spur_{label}_dbc"] = spurs[vint]

    worst_vint, worst_error = largest_magnitude(errors)
    spur_vint, spur = highest(spurs)
    print(f"static phase error {worst_error * 1e12:+.2f} ps at vint {worst_vint:.2f} V, "
          f"spur {spur:.1f} dBc at vint {spur_vint:.2f} V", flush=True)

    print(f"band = {band}")
    print(f"kvi_mhz_v = {kvi / 1e6:.2f}")
    print(f"kvp_mhz_v = {kvp / 1e6:.2f}")
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    print(f"spe_ps = {abs(worst_error) * 1e12:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"bench_cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
