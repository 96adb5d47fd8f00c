"""Measurements of the settling sweep"""

import importlib.util
import math
import tempfile
import unittest
from unittest import mock
from pathlib import Path

import numpy as np

from nitka import model
from nitka.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("settle_sweep", ROOT / "sweeps" / "settle.py")
settle = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(settle)

PERIOD = 5e-9


class Wrapped(unittest.TestCase):
    def test_known_folds(self):
        print("errors folded into half a period")
        folded = settle.wrapped([4.9e-9, -0.3e-9, 5.2e-9, -9.8e-9], PERIOD)
        np.testing.assert_allclose(folded, [-0.1e-9, -0.3e-9, 0.2e-9, 0.2e-9], atol=1e-15)

    def test_garbled_input_fails(self):
        for errors, period in (([], PERIOD), ([1e-12, math.nan], PERIOD), ([1e-12], 0.0)):
            with self.assertRaises(MeasureError):
                settle.wrapped(errors, period)


class Slips(unittest.TestCase):
    def test_known_counts(self):
        print("slipped cycles")
        self.assertEqual(settle.slipped_cycles([0.3e-9, 4.9e-9, 0.1e-9], PERIOD), 0)
        self.assertEqual(settle.slipped_cycles([0.3e-9, 6e-9, 2e-9], PERIOD), 1)
        self.assertEqual(settle.slipped_cycles([-0.3e-9, -11e-9, -5.5e-9], PERIOD), 2)

    def test_worst_in_either_order(self):
        self.assertEqual(settle.slipped_cycles([6e-9, -11e-9], PERIOD), 2)
        self.assertEqual(settle.slipped_cycles([-11e-9, 6e-9], PERIOD), 2)

    def test_garbled_input_fails(self):
        for errors in ([], [1e-12, math.inf]):
            with self.assertRaises(MeasureError):
                settle.slipped_cycles(errors, PERIOD)


class LockTime(unittest.TestCase):
    def setUp(self):
        self.times = 10e-9 + PERIOD * np.arange(400)

    def test_known_decay(self):
        print("time to within 10 ps of a 300 ps error decaying over 50 cycles")
        errors = 300e-12 * np.exp(-np.arange(400) / 50)
        # 300 exp(-k / 50) falls below 10 at k = 50 ln 30 = 170.06
        self.assertAlmostEqual(settle.lock_time(self.times, errors, 5e-9), 5e-9 + 171 * PERIOD, delta=1e-15)

    def test_sign_does_not_matter(self):
        errors = -300e-12 * np.exp(-np.arange(400) / 50)
        self.assertAlmostEqual(settle.lock_time(self.times, errors, 5e-9), 5e-9 + 171 * PERIOD, delta=1e-15)

    def test_late_excursion_in_either_order(self):
        errors = np.zeros(400)
        errors[[20, 300]] = [40e-12, -12e-12]
        self.assertAlmostEqual(settle.lock_time(self.times, errors, 0.0), self.times[301], delta=1e-15)
        errors[[20, 300]] = [-12e-12, 40e-12]
        self.assertAlmostEqual(settle.lock_time(self.times, errors, 0.0), self.times[301], delta=1e-15)

    def test_locked_from_the_start(self):
        self.assertEqual(settle.lock_time(self.times, np.full(400, 3e-12), 10e-9), 0.0)

    def test_unlocked_or_garbled_fails(self):
        errors = np.zeros(400)
        errors[-1] = 11e-12
        cases = [(self.times, errors), (self.times[:5], errors), (self.times, np.full(400, math.nan)),
                 (self.times[::-1], np.zeros(400)), ([], [])]
        for times, values in cases:
            with self.assertRaises(MeasureError):
                settle.lock_time(times, values, 0.0)


class WithoutKlu(unittest.TestCase):
    def test_option_removed(self):
        deck = "* deck\n.options method=trap klu minbreak=1e-13\n.tran 4e-12 1e-9\n"
        self.assertEqual(settle.without_klu(deck), "* deck\n.options method=trap minbreak=1e-13\n.tran 4e-12 1e-9\n")

    def test_deck_without_klu_fails(self):
        with self.assertRaises(MeasureError):
            settle.without_klu("* deck\n.options method=trap\n")


class Gear(unittest.TestCase):
    def test_method_replaced(self):
        print("settling deck on gear integration")
        deck = "* deck\n.options method=trap minbreak=1e-13\n.tran 4e-12 1e-9\n"
        self.assertEqual(settle.with_gear(deck), "* deck\n.options method=gear minbreak=1e-13\n.tran 4e-12 1e-9\n")

    def test_loop_bench_deck(self):
        deck = settle.with_gear(settle.without_klu(
            ".options method=trap klu minbreak=1e-13\n.tran 4e-12 2e-6 0 4e-12\n"))
        self.assertIn(".options method=gear minbreak=1e-13\n", deck)
        self.assertNotIn("trap", deck)

    def test_deck_without_trap_fails(self):
        for deck in ("* deck\n.options method=gear\n", "* deck\n.options klu\n", "* method=trap\n"):
            with self.assertRaises(MeasureError):
                settle.with_gear(deck)


class Starts(unittest.TestCase):
    def test_named_starts(self):
        print("starts named on the command line")
        self.assertEqual(settle.chosen_starts([]), ["low", "high"])
        self.assertEqual(settle.chosen_starts(["high"]), ["high"])
        self.assertEqual(settle.chosen_starts(["high", "low"]), ["low", "high"])

    def test_unknown_start_fails(self):
        for names in (["middle"], ["low", "0.85"], ["High"]):
            with self.assertRaises(MeasureError):
                settle.chosen_starts(names)


class WindowFit(unittest.TestCase):
    def test_known_parabola(self):
        print("tuning curve fitted over the window through the lock point")
        vints = np.array([0.35, 0.47, 0.72, 0.85])
        frequencies = 5e9 + 170e6 * (vints - 0.59) - 90e6 * (vints - 0.59) ** 2
        linear, square = settle.window_fit(vints, frequencies, 0.59, 5e9)
        self.assertAlmostEqual(linear / 170e6, 1, places=9)
        self.assertAlmostEqual(square / -90e6, 1, places=9)

    def test_passes_through_the_centre(self):
        # the points lie on a line 2 MHz above the target, which the fit must not follow
        vints = np.array([0.35, 0.47, 0.72, 0.85])
        linear, square = settle.window_fit(vints, 5.002e9 + 170e6 * (vints - 0.59), 0.59, 5e9)
        fitted = 5e9 + linear * (vints - 0.59) + square * (vints - 0.59) ** 2
        self.assertGreater(np.max(np.abs(fitted - 5.002e9 - 170e6 * (vints - 0.59))), 0.2e6)

    def test_garbled_input_fails(self):
        cases = [([0.35], [4.95e9]), ([0.35, 0.85], [4.95e9]), ([0.35, 0.85], [4.95e9, math.nan]),
                 ([0.59, 0.59, 0.85], [5e9, 5e9, 5.03e9]), ([0.35, 0.85], [5.05e9, 4.95e9])]
        for vints, frequencies in cases:
            with self.assertRaises(MeasureError):
                settle.window_fit(vints, frequencies, 0.59, 5e9)


class ModelSettling(unittest.TestCase):
    def setUp(self):
        self.params = model.load_params(ROOT / "tests" / "cases" / "params_tt.json")
        self.band = 18
        self.lock = model.lock_vint(self.params, self.band, 25)

    def test_phase_step_at_the_lock_point(self):
        print("the model from the lock point with fb 60 ps late")
        ref, errors, period = settle.model_settling(self.params, 25, self.band, 7, self.lock, 60e-12, 300)
        self.assertEqual(period, PERIOD)
        self.assertAlmostEqual(ref[0], PERIOD, delta=1e-15)
        self.assertAlmostEqual(errors[0], 60e-12, delta=0.5e-12)
        np.testing.assert_allclose(errors, model.step_response(self.params, 25, self.band, 7, 60e-12, 300),
                                   atol=1e-15)

    def test_slow_start_lags_and_fast_start_leads(self):
        print("the model pulled in from both ends of the window")
        for start, sign in ((0.35, 1), (0.85, -1)):
            ref, errors, period = settle.model_settling(self.params, 25, self.band, 7, start, 60e-12, 450)
            folded = settle.wrapped(errors, period)
            self.assertEqual(np.sign(errors[1] - errors[0]), sign)
            self.assertLess(settle.lock_time(ref, folded, ref[0]), 400 * period)
            self.assertEqual(settle.slipped_cycles(errors, period), 0)


class SizedCycles(unittest.TestCase):
    def setUp(self):
        self.params = model.load_params(ROOT / "tests" / "cases" / "params_tt.json")
        self.band = 18
        ref, errors, period = settle.model_settling(self.params, 25, self.band, 7, 0.85, 60e-12,
                                                    settle.MODEL_CYCLES)
        self.settled = round(settle.lock_time(ref, settle.wrapped(errors, period), ref[0]) / period) + 1

    def test_model_cycles_with_margin(self):
        print("run length from the model's settling")
        # the model at tt needs 205 cycles from 0.85 V
        self.assertTrue(150 < self.settled < 300, self.settled)
        self.assertEqual(settle.sized_cycles(self.params, self.band, 0.85, margin=1.0), self.settled + settle.LAST)
        self.assertEqual(settle.sized_cycles(self.params, self.band, 0.85, margin=2.0), 2 * self.settled)
        self.assertEqual(settle.sized_cycles(self.params, self.band, 0.85, margin=1.3),
                         math.ceil(1.3 * self.settled))

    def test_each_start_its_own(self):
        low = settle.sized_cycles(self.params, self.band, 0.35)
        high = settle.sized_cycles(self.params, self.band, 0.85)
        self.assertNotEqual(low, high)
        self.assertEqual(high, math.ceil(settle.MARGIN * self.settled))

    def test_no_margin_or_no_lock_fails(self):
        with self.assertRaises(MeasureError):
            settle.sized_cycles(self.params, self.band, 0.85, margin=0.5)
        with self.assertRaises(MeasureError):
            settle.sized_cycles(self.params, self.band, 0.85, margin=math.nan)
        # the model is still far off after 20 cycles from 0.85 V
        with mock.patch.object(settle, "MODEL_CYCLES", 20):
            with self.assertRaises(MeasureError):
                settle.sized_cycles(self.params, self.band, 0.85)


def square_wave(edges, stop, vdd, high=2.5e-9, rise=20e-12):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, vdd), (edge + high - rise / 2, vdd),
                   (edge + high + rise / 2, 0.0)]
    points.append((stop, 0.0))
    return points


class RunFigures(unittest.TestCase):
    def write(self, folder, cycles, errors, vdd=1.2, vcm=0.6):
        ref = settle.loop.FIRST_REF + PERIOD * np.arange(cycles + 4)
        compared = ref[2:2 + len(errors)]
        stop = ref[-1]
        time = np.unique(np.concatenate([np.linspace(0, stop, 20 * len(ref))] +
                                        [np.array(square_wave(edges, stop, vdd))[:, 0]
                                         for edges in (ref, compared + errors)]))
        ref_wave = np.interp(time, *np.array(square_wave(ref, stop, vdd)).T)
        fb_wave = np.interp(time, *np.array(square_wave(compared + errors, stop, vdd)).T)
        # vprop rises 150 mV at 100 ns and comes back by 200 ns
        vprop = vcm + 0.15 * np.interp(time, [0, 100e-9, 200e-9, stop], [0, 1, 0, 0])
        vint = np.interp(time, [0, stop], [0.35, 0.59])
        (folder / "low").mkdir()
        with open(folder / "low" / "settle.txt", "w") as data:
            data.write("time v(ref) v(fb) v(vint) v(vprop)\n")
            for row in zip(time, ref_wave, fb_wave, vint, vprop):
                data.write(" ".join(f"{value:.12e}" for value in row) + "\n")
        return ref[2]

    def test_known_run(self):
        print("figures of a synthetic settling run")
        cycles = 450
        errors = 300e-12 * np.exp(-np.arange(cycles) / 50)
        log = ("Total iterations = 9000\nTransient iterations = 8990\nTransient timepoints = 3000\n"
               "Rejected timepoints = 12\nTotal analysis time (seconds) = 12.5\n")
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            first = self.write(folder, cycles, errors)
            figures = settle.run_figures(folder, "low", 0.35, 1.2, 0.6, first, log, cycles)
        self.assertAlmostEqual(figures["low_first_error_ps"], 300, delta=0.1)
        self.assertAlmostEqual(figures["low_peak_error_ps"], 300, delta=0.1)
        self.assertLess(figures["low_end_error_ps"], 0.1)
        self.assertAlmostEqual(figures["low_lock_ns"], 171 * PERIOD * 1e9, delta=1e-3)
        self.assertAlmostEqual(figures["low_vprop_excursion_mv"], 150, delta=0.5)
        self.assertAlmostEqual(figures["low_vprop_max_v"], 0.75, delta=5e-4)
        self.assertEqual(figures["low_slips"], 0)
        self.assertEqual(figures["low_cpu_s"], 12.5)
        self.assertEqual(figures["low_cycles"], cycles)

    def test_short_or_missing_run_fails(self):
        errors = np.full(100, 5e-12)
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            first = self.write(folder, 100, errors)
            with self.assertRaises(MeasureError):
                settle.run_figures(folder, "low", 0.35, 1.2, 0.6, first, "", 450)
            with self.assertRaises(MeasureError):
                settle.run_figures(folder, "high", 0.85, 1.2, 0.6, first, "", 100)

    def test_run_from_another_vint_fails(self):
        print("a run whose vint did not start where the deck set it")
        cycles = 450
        errors = 300e-12 * np.exp(-np.arange(cycles) / 50)
        log = ("Total iterations = 9000\nTransient iterations = 8990\nTransient timepoints = 3000\n"
               "Rejected timepoints = 12\nTotal analysis time (seconds) = 12.5\n")
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            first = self.write(folder, cycles, errors)
            with self.assertRaises(MeasureError):
                settle.run_figures(folder, "low", 0.85, 1.2, 0.6, first, log, cycles)


if __name__ == "__main__":
    unittest.main()
