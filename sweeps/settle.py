#!/usr/bin/env python3
"""Pull-in from the ends of vint's window"""

import importlib.util
import json
import math
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nitka import characterise, measure, model, spice  # noqa: E402

SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

STARTS = {"low": characterise.VINT_WINDOW[0], "high": characterise.VINT_WINDOW[1]}
# Each run lasts the model's own cycles to within 10 ps from the same start, times MARGIN. The settling
# run's tail has been up to 24% slower than the model's (450 against 363 ns at slow in the CI run of
# c455e0f), and 450 cycles from 0.85 V at slow, 13% over the model's 399, ended 10 to 11.6 ps off.
MARGIN = 1.3
MODEL_CYCLES = 2000
LOCK_WINDOW = 10e-12
LAST = 10
METHOD = re.compile(r"^(\.options\b[^\n]*?\bmethod=)trap\b", re.M | re.I)


# Measurements

def wrapped(errors, period):
    """Errors folded into half a period either side of zero, as the PFD sees them."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)) or not period > 0:
        raise measure.MeasureError("no finite errors or no period to fold them by")
    return errors - period * np.round(errors / period)


def slipped_cycles(errors, period):
    """Whole periods by which fb ran ahead of or behind its paired ref edge at the worst point."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)) or not period > 0:
        raise measure.MeasureError("no finite errors or no period to count slips by")
    return int(np.max(np.floor(np.abs(errors) / period)))


def lock_time(times, errors, origin, window=LOCK_WINDOW):
    """Time from origin to the first compared edge after which every error stays within window."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(times) < 2 or times.shape != errors.shape:
        raise measure.MeasureError("compared edges and errors differ in length or are too few")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("the errors hold a value that is not finite or a time out of order")
    outside = np.nonzero(np.abs(errors) > window)[0]
    if len(outside) and outside[-1] == len(errors) - 1:
        raise measure.MeasureError(f"the last error ({errors[-1] * 1e12:.1f} ps) lies outside "
                                   f"{window * 1e12:.0f} ps, so the run never locked")
    first = outside[-1] + 1 if len(outside) else 0
    return float(times[first] - origin)


def window_fit(vints, frequencies, centre, target):
    """Linear and square coefficients of target + k1 (v - centre) + k2 (v - centre)^2 fitted to the
    points, so that the fit passes through target at centre."""
    vints = np.asarray(vints, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(vints) < 2 or vints.shape != frequencies.shape:
        raise measure.MeasureError("the window fit needs two points or more")
    if not (np.all(np.isfinite(vints)) and np.all(np.isfinite(frequencies))):
        raise measure.MeasureError("the window fit holds a value that is not finite")
    offsets = vints - centre
    if len(np.unique(offsets[offsets != 0])) < 2:
        raise measure.MeasureError("the window fit needs two distinct points off the centre")
    basis = np.column_stack((offsets, offsets ** 2))
    linear, square = np.linalg.lstsq(basis, frequencies - target, rcond=None)[0]
    if not linear > 0:
        raise measure.MeasureError(f"the fitted tuning slope is not positive ({linear:g} Hz/V)")
    return float(linear), float(square)


def model_settling(params, n, band, icp, vint, first_error, cycles):
    """The model's compared ref edges and errors (fb less its ref edge, in order) from vint, with vprop at
    vcm and the first compared fb edge first_error after its ref edge, as in its own step response."""
    edges = model.closed_run(params, n, band, icp, vint, first_error, cycles)
    fb = np.array([time for time, _ in edges])
    period = 1 / params["fref_hz"]
    ref = period * (1 + np.arange(cycles))
    return ref, fb - ref, period


def sized_cycles(params, band, start, margin=MARGIN):
    """Reference cycles for a settling run from start: the model's cycles to within 10 ps from the same
    vint and step, times margin, and never fewer than LAST more than the model's."""
    if not margin >= 1:
        raise measure.MeasureError(f"a margin of {margin} would end the run before the model settles")
    ref, errors, period = model_settling(params, loop.N, band, loop.ICP_CODE, start, loop.STEP, MODEL_CYCLES)
    try:
        settled = lock_time(ref, wrapped(errors, period), ref[0])
    except measure.MeasureError as error:
        raise measure.MeasureError(f"the model from vint {start:.2f} V: {error}") from None
    needed = int(round(settled / period)) + 1
    return max(math.ceil(margin * needed), needed + LAST)


# Runs

class Measurement(threading.Thread):
    """The loop model's parameters, measured beside the preset."""

    def __init__(self, folder, corner, vdd, temp):
        super().__init__(name="model")
        self.arguments = (folder, corner, vdd, temp)
        self.params = self.error = None

    def run(self):
        # Keep any failure for main to report, since a thread's own exception would only be printed.
        try:
            self.params = loop.model_parameters(*self.arguments)
        except Exception as error:
            self.error = error


def preset(folder, vdd, levels):
    """Band, lock vint, Kvp and the oscillator over vint's window, as the loop bench finds them."""
    band, guess, kvp, _ = loop.own_lock_band(folder / "preset", vdd, levels)
    fit = loop.tuning_fit(folder / "preset", vdd, levels, band, guess)
    vint, _ = loop.solve_fit(fit, loop.F_TARGET)
    frequency, offset, _, _ = loop.open_run(folder / "open", vdd, band, vint, levels.vcm)
    alone = np.polyval(fit[1:], vint - fit[0])
    deck_offset = frequency - kvp * offset - alone
    trimmed, kvi, square = loop.lock_point(folder / "preset", vdd, levels, band, fit, deck_offset)

    # The loop bench's parabola holds 30 mV about the lock point, so the oscillator is refitted over
    # the whole window, through the lock point.
    points = sorted({STARTS["low"], (STARTS["low"] + trimmed) / 2, (trimmed + STARTS["high"]) / 2,
                     STARTS["high"]})
    print("fitting the tuning curve over vint's window", flush=True)
    alone_points = characterise.oscillator_frequencies(folder / "preset", vdd, levels,
                                                       [(band, point, None) for point in points], "window")
    linear, quadratic = window_fit(points, np.array(alone_points) + deck_offset, trimmed, loop.F_TARGET)
    print(f"preset: band {band}, lock vint {trimmed:.4f} V, the whole deck {deck_offset / 1e6:+.2f} MHz from "
          f"the oscillator alone; about the lock point Kvi {kvi / 1e6:.1f} MHz/V and {square / 1e6:.1f} "
          f"MHz/V^2, over the window {linear / 1e6:.1f} MHz/V and {quadratic / 1e6:.1f} MHz/V^2", flush=True)
    for point, value in zip(points, alone_points):
        fitted = loop.F_TARGET + linear * (point - trimmed) + quadratic * (point - trimmed) ** 2
        print(f"  vint {point:.4f} V: {(value + deck_offset) / 1e9:.5f} GHz, fit {fitted / 1e9:.5f} GHz", flush=True)
    oscillator = {"ratio": loop.N, "f0": loop.F_TARGET, "vi0": trimmed, "vp0": levels.vcm, "ki1": linear,
                  "ki2": quadratic, "kp1": kvp, "kp2": 0.0, "high": vdd}
    figures = {"band": band, "vint_lock_v": trimmed, "deck_offset_mhz": deck_offset / 1e6,
               "kvi_window_mhz_per_v": linear / 1e6, "kvp_mhz_per_v": kvp / 1e6}
    for name, start in STARTS.items():
        figures[f"{name}_start_offset_mhz"] = (linear * (start - trimmed) + quadratic * (start - trimmed) ** 2) / 1e6
    return band, trimmed, oscillator, figures


def with_gear(deck):
    """The deck on gear integration.

    Trapezoidal integration stopped the run from 0.85 V at fast at 264 ns, with too small a time step at
    vprop, while the same deck on gear ran through to lock.
    """
    if not METHOD.search(deck):
        raise measure.MeasureError("the settling deck names no trapezoidal method to replace")
    return METHOD.sub(r"\1gear", deck, count=1)


def without_klu(deck):
    """The deck on ngspice's default solver.

    On KLU the operating point of the settling deck at slow put vint at 0.511 V in place of an .ic of
    0.85 V, with no warning, while the default solver holds it. Both took about 7 CPU-s a cycle there.
    """
    if not spice.KLU.search(deck):
        raise measure.MeasureError("the settling deck names no KLU option to remove")
    return spice.KLU.sub(r"\1", deck, count=1)


def settle_runs(folder, vdd, vcm, oscillator, counts):
    """One settling deck from each start named in counts, side by side, each for its count of reference
    cycles, with ref placed as the loop bench places it (from an open run with the pumps off), and the
    first compared ref edge of each."""
    nominal, release, enabled = loop.timing()
    runs, firsts = {}, {}
    for name, cycles in counts.items():
        start = STARTS[name]
        run_folder = folder / name
        stop = enabled + loop.T_REF + 1.5e-9
        deck = loop.settle_deck(vdd, start, vcm, nominal, release, stop, oscillator, pumps=False)
        spice.run(with_gear(without_klu(deck)), run_folder, "settle_open")
        time, wave = measure.read_wrdata(run_folder / "settle.txt")
        loop.check_start(wave["v(vint)"], start)
        compared = loop.compared_edges(time, wave["v(fb)"], vdd, enabled + 1e-9, cycles)

        stop = compared[-1] + loop.T_REF / 2
        print(f"settling run from vint {start:.2f} V: {cycles} reference cycles, ref "
              f"{loop.STEP * 1e12:.0f} ps ahead", flush=True)
        deck = loop.settle_deck(vdd, start, vcm, nominal + compared, release, stop, oscillator)
        runs[name] = loop.Run(with_gear(without_klu(deck)), run_folder, "settle")
        runs[name].start()
        firsts[name] = compared[0]
    return runs, firsts


def run_figures(folder, name, start, vdd, vcm, first, log, cycles):
    time, wave = measure.read_wrdata(folder / name / "settle.txt")
    loop.check_start(wave["v(vint)"], start)
    edges, errors = loop.errors_of(time, wave, vdd, first)
    if len(errors) < cycles - 1:
        raise measure.MeasureError(f"only {len(errors)} compared edges in the run from {name}")
    folded = wrapped(errors, loop.T_REF)
    vprop = wave["v(vprop)"][time >= first - loop.T_REF]
    with open(folder / f"{name}.csv", "w") as table:
        table.write("cycle,time_ns,error_ps,vprop_v,vint_v\n")
        for index, (edge, error) in enumerate(zip(edges, errors)):
            table.write(f"{index},{edge * 1e9:.4f},{error * 1e12:.3f},"
                        f"{np.interp(edge, time, wave['v(vprop)']):.5f},{np.interp(edge, time, wave['v(vint)']):.5f}\n")
    figures = {"first_error_ps": errors[0] * 1e12,
               "peak_error_ps": errors[np.argmax(np.abs(errors))] * 1e12,
               "end_error_ps": measure.worst(folded[-LAST:]) * 1e12,
               "slips": slipped_cycles(errors, loop.T_REF),
               "vprop_min_v": float(np.min(vprop)), "vprop_max_v": float(np.max(vprop)),
               "vprop_excursion_mv": measure.worst(vprop - vcm) * 1e3,
               "vint_end_v": float(wave["v(vint)"][-1]),
               "cycles": len(errors),
               "cpu_s": loop.analysis_seconds(log)}
    try:
        figures["lock_ns"] = lock_time(edges, folded, edges[0]) * 1e9
    except measure.MeasureError as error:
        print(f"run from {name}: {error}", flush=True)
    return {f"{name}_{key}": value for key, value in figures.items()}


def model_figures(params, name, band, start, first_error):
    ref, errors, period = model_settling(params, loop.N, band, loop.ICP_CODE, start, first_error, MODEL_CYCLES)
    figures = {"model_peak_error_ps": errors[np.argmax(np.abs(errors))] * 1e12,
               "model_slips": slipped_cycles(errors, period)}
    try:
        figures["model_lock_ns"] = lock_time(ref, wrapped(errors, period), ref[0]) * 1e9
    except measure.MeasureError as error:
        print(f"model from {name}: {error}", flush=True)
    return {f"{name}_{key}": value for key, value in figures.items()}


def chosen_starts(names):
    """The starts named on the command line, in the window's order, or every start if none is named."""
    unknown = sorted(set(names) - set(STARTS))
    if unknown:
        raise measure.MeasureError(f"no start named {', '.join(unknown)}; the starts are {', '.join(STARTS)}")
    return [name for name in STARTS if name in names or not names]


def main(names):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ["SIGNOFF_CORNER"]
    starts = chosen_starts(names)
    print(f"pull-in from vint {' and '.join(str(STARTS[name]) for name in starts)} V at {corner}, "
          f"vdd {vdd} V, {temp} C", flush=True)

    # measure the blocks for the model beside the preset
    measurement = Measurement(folder / "model", corner, vdd, temp)
    measurement.start()
    levels = characterise.bias_levels(folder, vdd)
    band, trimmed, oscillator, figures = preset(folder, vdd, levels)
    measurement.join()
    if measurement.error is not None:
        raise measure.MeasureError(f"the loop model, which sizes the runs, was not measured: {measurement.error}")
    (folder / "model" / "params.json").write_text(json.dumps(measurement.params, indent=1))

    # size each run from the model
    counts = {}
    for name in starts:
        counts[name] = sized_cycles(measurement.params, band, STARTS[name])
        print(f"from vint {STARTS[name]:.2f} V the run lasts {counts[name]} reference cycles", flush=True)

    # settle from each start
    runs, firsts = settle_runs(folder, vdd, levels.vcm, oscillator, counts)
    for name, run in runs.items():
        log = run.result()
        print(f"run from {name} done", flush=True)
        figures.update(run_figures(folder, name, STARTS[name], vdd, levels.vcm, firsts[name], log, counts[name]))

    # the model from the same vint
    for name in starts:
        figures.update(model_figures(measurement.params, name, band, STARTS[name],
                                     figures[f"{name}_first_error_ps"] * 1e-12))
        if f"{name}_lock_ns" in figures and f"{name}_model_lock_ns" in figures:
            figures[f"{name}_lock_gap_pct"] = (figures[f"{name}_lock_ns"] / figures[f"{name}_model_lock_ns"]
                                               - 1) * 100
    figures["sweep_cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    # print every figure first, so that a run that did not lock keeps the others
    unlocked = [name for name in starts if f"{name}_lock_ns" not in figures]
    if unlocked:
        raise measure.MeasureError(f"no lock within {LOCK_WINDOW * 1e12:.0f} ps from {', '.join(unlocked)}")
    unlocked = [name for name in starts if f"{name}_model_lock_ns" not in figures]
    if unlocked:
        raise measure.MeasureError(f"the model did not lock from {', '.join(unlocked)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, measure.MeasureError, model.ModelError, KeyError, OSError) as error:
        print(f"settling sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
