"""Measurements of the loop bench"""

import importlib.util
import math
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from nitka import model
from nitka.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

RUSAGE = """No. of Data Rows : 27663
Transient iterations = 103742

Transient timepoints = 27663
Total elapsed time (seconds) = 514.801

Number of lines in the deck = 412
Total iterations = 103790
Transient iterations = 103742
Circuit Equations = 1204
Transient timepoints = 27663
Accepted timepoints = 27650
Rejected timepoints = 13
Total analysis time (seconds) = 512.25
Transient iterations for the last time point = 3
"""


def tank(frequency, stop, step=1e-12):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time)


class WindowFrequency(unittest.TestCase):
    def test_known_frequency(self):
        print("window frequency of a 5 GHz tank")
        time, wave = tank(5e9, 10e-9)
        self.assertAlmostEqual(loop.window_frequency(time, wave, 1e-9, 9e-9) / 5e9, 1, places=4)

    def test_only_the_window_counts(self):
        time = np.arange(0, 10e-9, 1e-12)
        wave = np.where(time < 5e-9, np.sin(2 * np.pi * 5e9 * time), np.sin(2 * np.pi * 2.5e9 * time))
        self.assertAlmostEqual(loop.window_frequency(time, wave, 5.5e-9, 9.9e-9) / 2.5e9, 1, places=3)

    def test_empty_window_fails(self):
        time, wave = tank(5e9, 2e-9)
        with self.assertRaises(MeasureError):
            loop.window_frequency(time, wave, 1.9e-9, 2e-9)


class Counts(unittest.TestCase):
    def setUp(self):
        self.time, self.wave = tank(5e9, 30e-9)

    def test_whole_periods(self):
        print("tank cycles between fb edges")
        fb = 1.1e-9 + 5e-9 * np.arange(5)
        self.assertEqual(list(loop.tank_counts(self.time, self.wave, fb)), [25, 25, 25, 25])

    def test_slipped_edge(self):
        fb = 1.1e-9 + 5e-9 * np.arange(5)
        fb[2] += 0.2e-9
        self.assertEqual(list(loop.tank_counts(self.time, self.wave, fb)), [25, 26, 24, 25])

    def test_trace_must_cover_the_edges(self):
        with self.assertRaises(MeasureError):
            loop.tank_counts(self.time, self.wave, [1e-9, 40e-9])
        with self.assertRaises(MeasureError):
            loop.tank_counts(self.time, self.wave, [1e-9])

    def test_worst_count_in_both_orders(self):
        self.assertEqual(loop.worst_count([25, 27, 24]), 27)
        self.assertEqual(loop.worst_count([24, 25, 27]), 27)
        self.assertEqual(loop.worst_count([25, 23, 26]), 23)
        self.assertEqual(loop.worst_count([26, 25, 23]), 23)
        self.assertEqual(loop.worst_count([25, 25]), 25)

    def test_no_count_fails(self):
        with self.assertRaises(MeasureError):
            loop.worst_count([])


class CorrectionSign(unittest.TestCase):
    def test_signs(self):
        print("sign of the correction")
        self.assertEqual(loop.correction_sign(60e-12, 2e6), 1)
        self.assertEqual(loop.correction_sign(60e-12, -2e6), -1)
        self.assertEqual(loop.correction_sign(-60e-12, -2e6), 1)
        self.assertEqual(loop.correction_sign(-60e-12, 2e6), -1)

    def test_no_change_is_wrong(self):
        self.assertEqual(loop.correction_sign(60e-12, 0.0), -1)

    def test_garbled_fails(self):
        for error, change in ((0.0, 1e6), (np.nan, 1e6), (60e-12, np.inf)):
            with self.assertRaises(MeasureError):
                loop.correction_sign(error, change)


class Drift(unittest.TestCase):
    def test_ramp(self):
        print("drift of the last 20 cycles")
        errors = np.concatenate((np.full(50, 30e-12), 1e-12 + 0.5e-12 * np.arange(20)))
        self.assertAlmostEqual(loop.drift(errors) * 1e12, 9.5, places=6)
        self.assertAlmostEqual(loop.drift(-errors) * 1e12, -9.5, places=6)

    def test_flat_with_ripple(self):
        errors = 2e-12 + 0.3e-12 * (-1) ** np.arange(40)
        self.assertLess(abs(loop.drift(errors)), 0.1e-12)

    def test_short_or_garbled_fails(self):
        with self.assertRaises(MeasureError):
            loop.drift(np.zeros(19))
        errors = np.zeros(30)
        errors[-3] = np.nan
        with self.assertRaises(MeasureError):
            loop.drift(errors)


class EndError(unittest.TestCase):
    def settled(self, last):
        """A decay to 2 ps with a ripple of 0.5 ps, ending in last."""
        head = 2e-12 + 50e-12 * np.exp(-np.arange(290) / 60) + 0.5e-12 * (-1) ** np.arange(290)
        return np.concatenate((head, last))

    def ramp(self, change):
        """A flat run whose last 20 cycles rise by change."""
        return np.concatenate((np.full(280, 2e-12), 2e-12 + change * np.arange(20) / 19))

    def test_settled_run_reads_its_worst_last_cycle(self):
        print("end error of a settled run")
        last = 1e-12 * np.array([2.1, 1.6, 2.4, 2.2, -2.6, 2.5, 1.8, 2.0, 1.7, 2.3])
        self.assertAlmostEqual(loop.end_error(self.settled(last)) * 1e12, 2.6, places=9)
        self.assertAlmostEqual(loop.end_error(self.settled(last[::-1])) * 1e12, 2.6, places=9)
        self.assertAlmostEqual(loop.end_error(-self.settled(last)) * 1e12, 2.6, places=9)

    def test_drift_bound_both_ways(self):
        print("drift bound of the settling run")
        # the worst of the last 10 is the last point of a rise, or the first of a fall
        for change, worst in ((1.0, 3.0), (-1.0, 2 - 10 / 19), (1.45, 3.45), (-1.45, 2 - 14.5 / 19)):
            self.assertAlmostEqual(loop.end_error(self.ramp(change * 1e-12)) * 1e12, worst, places=9)
        for change in (2.0e-12, -2.0e-12, 1.55e-12, -1.55e-12, 9e-12):
            with self.assertRaises(MeasureError):
                loop.end_error(self.ramp(change))

    def test_bound_is_the_argument(self):
        self.assertAlmostEqual(loop.end_error(self.ramp(2.5e-12), limit=3e-12), 4.5e-12, places=15)
        with self.assertRaises(MeasureError):
            loop.end_error(self.ramp(0.5e-12), limit=0.4e-12)

    def test_short_or_garbled_fails(self):
        with self.assertRaises(MeasureError):
            loop.end_error(np.full(19, 2e-12))
        errors = self.ramp(0.0)
        errors[-2] = np.nan
        with self.assertRaises(MeasureError):
            loop.end_error(errors)


class SettleLength(unittest.TestCase):
    def test_five_time_constants(self):
        print("settling run sized from the slowest time constant")
        self.assertEqual(loop.settle_length(392e-9), 392)
        self.assertEqual(loop.settle_length(362.4e-9), 363)
        self.assertEqual(loop.settle_length(800e-9), 800)

    def test_never_fewer_than_300(self):
        self.assertEqual(loop.settle_length(227e-9), 300)
        self.assertEqual(loop.settle_length(10e-9), 300)

    def test_no_time_constant_fails(self):
        for tau in (0.0, -392e-9, math.nan, math.inf):
            with self.assertRaises(MeasureError):
                loop.settle_length(tau)


class ModelTimeConstant(unittest.TestCase):
    @staticmethod
    def slowest_pole(params, band, n=25, icp=loop.ICP_CODE):
        """Time constant of the largest root of 1 + G(z), with G(z) as nitka.model samples the loop."""
        period = 1 / params["fref_hz"]
        decay = math.exp(-period / (params["rp_ohm"] * params["cp_f"]))
        ip, ii = loop.model.pump_gains(params, icp)
        proportional = loop.model.kvp(params, band) * params["rp_ohm"] * (1 - decay) * ip * period / n
        vint = loop.model.lock_vint(params, band, n)
        integral = loop.model.kvi(params, band, vint) * period * ii / params["ci_f"] * period / n
        cubic = np.polymul([1, -decay], [1, -2, 1])
        cubic = cubic + proportional * np.array([0, 1, -1, 0]) + integral * np.array([0, 1, -decay, 0])
        return -period / math.log(max(abs(np.roots(cubic))))

    def test_slowest_pole_of_each_corner(self):
        print("the model's slow time constant against its slowest pole")
        for corner, band in (("tt", 18), ("slow", 19), ("fast", 15)):
            params = loop.model.load_params(ROOT / "tests" / "cases" / f"params_{corner}.json")
            tau = loop.model_time_constant(params, band)
            print(f"  {corner}: {tau * 1e9:.1f} ns")
            self.assertAlmostEqual(tau / self.slowest_pole(params, band), 1, delta=0.01)

    def test_unmeasured_tail_fails(self):
        params = loop.model.load_params(ROOT / "tests" / "cases" / "params_tt.json")
        params = dict(params, ii_gain_a=params["ii_gain_a"] / 100)
        with self.assertRaises(MeasureError):
            loop.model_time_constant(params, 18)


class TailFit(unittest.TestCase):
    def test_known_time_constant(self):
        print("tail fit of a 300 ns decay")
        times = 500e-9 + 5e-9 * np.arange(200)
        for tau in (300e-9, 150e-9):
            values = -2e-12 - 6e-12 * np.exp(-(times - times[0]) / tau)
            fitted, final, amplitude = loop.tail_fit(times, values)
            self.assertAlmostEqual(fitted / tau, 1, places=3)
            self.assertAlmostEqual(final * 1e12, -2, places=3)
            self.assertAlmostEqual(amplitude * 1e12, -6, places=3)

    def test_scatter_sets_whether_the_tail_is_measured(self):
        times = 500e-9 + 5e-9 * np.arange(200)
        decay = 1e-12 + 4e-12 * np.exp(-(times - times[0]) / 300e-9)
        scatter = np.resize([0.1e-12, -0.1e-12, 0.05e-12, -0.05e-12, 0.0], 200)
        fitted, _, _ = loop.tail_fit(times, decay + scatter)
        print(f"tail fit with 0.07 ps of scatter: {fitted * 1e9:.1f} ns")
        self.assertAlmostEqual(fitted / 300e-9, 1, delta=0.03)
        with self.assertRaises(MeasureError):
            loop.tail_fit(times, decay + 20 * scatter)

    def test_spread_of_a_known_fit(self):
        elapsed = 5e-9 * np.arange(200)
        decay = np.exp(-elapsed / 300e-9)
        clean = 2e-12 * decay
        self.assertLess(loop.tau_spread(elapsed, clean, 300e-9, 0.0, 2e-12), 1e-6)
        noisy = clean + np.resize([0.5e-12, -0.5e-12], 200)
        small = loop.tau_spread(elapsed, noisy, 300e-9, 0.0, 2e-12)
        large = loop.tau_spread(elapsed, clean + np.resize([1e-12, -1e-12], 200), 300e-9, 0.0, 2e-12)
        self.assertAlmostEqual(large / small, 2, places=1)

    def test_tail_longer_than_the_run_fails(self):
        times = 5e-9 * np.arange(200)
        with self.assertRaises(MeasureError):
            loop.tail_fit(times, -28e-12 + 2e-12 * np.exp(-times / 10e-6))

    def test_flat_tail_fails(self):
        times = 5e-9 * np.arange(100)
        with self.assertRaises(MeasureError):
            loop.tail_fit(times, np.full(100, 3e-12))

    def test_garbled_fails(self):
        times = 5e-9 * np.arange(100)
        values = np.exp(-times / 300e-9)
        values[10] = np.nan
        with self.assertRaises(MeasureError):
            loop.tail_fit(times, values)
        with self.assertRaises(MeasureError):
            loop.tail_fit(times[:5], values[:5])
        with self.assertRaises(MeasureError):
            loop.tail_fit(times[::-1], values)


class Halving(unittest.TestCase):
    def test_known_halving(self):
        print("halving time of a step")
        times = 10e-9 + 5e-9 * np.arange(40)
        errors = 60e-12 * np.exp(-(times - times[0]) / 72.13e-9)
        self.assertAlmostEqual(loop.halving_time(times, errors) * 1e9, 50.0, delta=0.5)
        self.assertAlmostEqual(loop.halving_time(times, -errors) * 1e9, 50.0, delta=0.5)

    def test_no_halving_fails(self):
        times = 5e-9 * np.arange(10)
        with self.assertRaises(MeasureError):
            loop.halving_time(times, np.full(10, 60e-12))
        with self.assertRaises(MeasureError):
            loop.halving_time(times, np.zeros(10))


class Agreement(unittest.TestCase):
    def test_largest_gap(self):
        print("agreement of two step responses")
        self.assertAlmostEqual(loop.agreement([60, 30, 15, 5], [60, 36, 15, 4]), 0.1)
        self.assertAlmostEqual(loop.agreement([60, 30, 15, 5], [60, 31, 15, -7]), 0.2)
        self.assertAlmostEqual(loop.agreement([60, 30, 15, 5], [60, 18, 15, 4]), 0.2)
        self.assertAlmostEqual(loop.agreement([-60, -30], [-60, -36]), 0.1)

    def test_garbled_fails(self):
        for measured, modelled in (([60, 30], [60, 30, 15]), ([0, 30], [0, 30]), ([60], [60]),
                                   ([60, np.nan], [60, 30])):
            with self.assertRaises(MeasureError):
                loop.agreement(measured, modelled)


class Log(unittest.TestCase):
    def test_counts(self):
        print("iterations and CPU time from the log")
        self.assertEqual(loop.iterations(RUSAGE), 103742)
        self.assertAlmostEqual(loop.analysis_seconds(RUSAGE), 512.25)

    def test_missing_or_garbled_fails(self):
        for log in ("", RUSAGE.replace("= 103742\nCircuit", "= 1037x2\nCircuit"),
                    "Transient timepoints = 27663\n", RUSAGE.split("Number of lines")[0]):
            with self.assertRaises(MeasureError):
                loop.iterations(log)
        for log in ("", RUSAGE.replace("512.25", "5l2.25")):
            with self.assertRaises(MeasureError):
                loop.analysis_seconds(log)


class Edges(unittest.TestCase):
    def test_step_ahead_of_fb(self):
        print("ref edges placed ahead of fb")
        time = np.arange(0, 20e-9, 1e-12)
        fb = np.where((time % 5e-9 > 1.2e-9) & (time % 5e-9 < 1.6e-9), 1.2, 0.0)
        edges = loop.compared_edges(time, fb, 1.2, 9.0e-9, 3)
        self.assertAlmostEqual(edges[0] * 1e9, 11.2 - 0.06, places=2)
        self.assertAlmostEqual((edges[2] - edges[0]) * 1e9, 10.0, places=6)
        scaled = loop.compared_edges(time, fb, 1.2, 9.0e-9, 3, scale=1.001)
        self.assertAlmostEqual((scaled[0] - edges[0]) * 1e12, 11.2, places=1)

    def test_no_fb_fails(self):
        time = np.arange(0, 20e-9, 1e-12)
        with self.assertRaises(MeasureError):
            loop.compared_edges(time, np.zeros_like(time), 1.2, 9e-9, 3)


class TuningFit(unittest.TestCase):
    def test_known_parabola(self):
        print("vint and Kvi from a fitted tuning curve")
        fit = (0.6, -200e6, 160e6, 5.0e9)
        vint, slope = loop.solve_fit(fit, 5.0e9 + 160e6 * 0.02 - 200e6 * 0.02 ** 2)
        self.assertAlmostEqual(vint, 0.62, places=6)
        self.assertAlmostEqual(slope / 1e6, 152.0, places=3)
        vint, slope = loop.solve_fit(fit, 5.0e9 - 160e6 * 0.02 - 200e6 * 0.02 ** 2)
        self.assertAlmostEqual(vint, 0.58, places=6)
        self.assertAlmostEqual(slope / 1e6, 168.0, places=3)

    def test_out_of_reach_fails(self):
        fit = (0.6, -200e6, 160e6, 5.0e9)
        with self.assertRaises(MeasureError):
            loop.solve_fit(fit, 5.1e9)
        with self.assertRaises(MeasureError):
            loop.solve_fit((0.8, 0.0, 160e6, 5.0e9), 5.0e9 + 160e6 * 0.1)


class Driver(unittest.TestCase):
    def test_copied_from_the_divider(self):
        print("fb driver copied from the divider")
        lines = loop.characterise.fb_driver("_model").splitlines()
        self.assertGreaterEqual(len(lines), 4)
        self.assertEqual(len(lines) % 2, 0)
        self.assertTrue(all(line.split()[3] in ("vdd", "0") for line in lines))
        self.assertEqual(lines[0].split()[2], "mark")
        self.assertEqual(lines[-1].split()[1], "fb")


class Start(unittest.TestCase):
    def test_start_within_5_mv(self):
        print("vint where the deck set it")
        self.assertEqual(loop.check_start([0.852, 0.84], 0.85), 0.852)
        self.assertEqual(loop.check_start([0.346, 0.36], 0.35), 0.346)

    def test_other_start_or_garbled_fails(self):
        for vint, start in (([0.5112, 0.52], 0.85), ([0.85], 0.35), ([], 0.35), ([math.nan], 0.35)):
            with self.assertRaises(MeasureError):
                loop.check_start(vint, start)


class Modulation(unittest.TestCase):
    def test_raised_cosine_then_sine(self):
        print("ref modulation: a 5 MHz sine raised over its first period")
        shift = loop.modulation(160)
        self.assertEqual(len(shift), 160)
        self.assertEqual(shift[0], 0.0)
        self.assertAlmostEqual(shift[10] * 1e12, 20 * 0.5 * (1 - math.cos(math.pi / 4)), places=9)
        self.assertAlmostEqual(shift[50] * 1e12, 20.0, places=9)
        self.assertAlmostEqual(shift[70] * 1e12, -20.0, places=9)
        self.assertAlmostEqual(shift[130] * 1e12, 20.0, places=9)
        self.assertLess(abs(shift[40]), 1e-20)


class ScheduledPhases(unittest.TestCase):
    def setUp(self):
        self.schedule = 12e-9 + 5e-9 * np.arange(20)
        self.shift = 1e-12 * np.sin(np.arange(20))

    def test_each_edge_against_its_slot(self):
        print("edges against their schedule")
        edges = np.concatenate(([2e-9, 7e-9], self.schedule + self.shift, [120e-9]))
        np.testing.assert_allclose(loop.scheduled_phases(edges, self.schedule), self.shift, atol=1e-18)
        np.testing.assert_allclose(loop.scheduled_phases(self.schedule + 2e-9, self.schedule), 2e-9, rtol=1e-9)

    def test_missing_extra_or_garbled_edges_fail(self):
        edges = self.schedule + self.shift
        broken = [np.delete(edges, 5), np.sort(np.append(edges, edges[5] + 1e-9)), edges[:-1],
                  np.where(np.arange(20) == 3, np.nan, edges), edges[::-1], []]
        for case in broken:
            with self.assertRaises(MeasureError):
                loop.scheduled_phases(case, self.schedule)
        with self.assertRaises(MeasureError):
            loop.scheduled_phases(edges[:1], self.schedule[:1])


class Transfer(unittest.TestCase):
    def setUp(self):
        self.index = np.arange(160)
        self.schedule = 11.7e-9 + 5e-9 * self.index
        self.fit = slice(80, None)
        # ref's delay through its source resistor
        self.ref = 30e-12 + loop.modulation(160)
        self.random = np.random.default_rng(7)

    def fb(self, gain_db, phase_deg, noise=0.1e-12):
        """fb's phase for a transfer of gain_db and phase_deg, on an offset, a slope and some scatter."""
        weight = np.where(self.index < 40, 0.5 * (1 - np.cos(np.pi * self.index / 40)), 1.0)
        angle = 2 * np.pi * 5e6 * 5e-9 * self.index + math.radians(phase_deg)
        return (10 ** (gain_db / 20) * 20e-12 * weight * np.sin(angle) + 4e-12 + 0.03e-12 * self.index
                + noise * self.random.normal(size=len(self.index)))

    def measured(self, ref, fb):
        return loop.transfer(self.schedule[self.fit], ref[self.fit], fb[self.fit])

    def test_known_transfer(self):
        print("transfer of -3 dB and -40 degrees from fitted edges")
        gain, phase, stderr = self.measured(self.ref, self.fb(-3.0, -40.0))
        self.assertAlmostEqual(gain, -3.0, delta=0.05)
        self.assertAlmostEqual(phase, -40.0, delta=2.0)
        # 0.1 ps of scatter on a 14.2 ps sine over 80 edges
        expected = 20 / math.log(10) * 0.1 / 14.16 * math.sqrt(2 / 80)
        self.assertGreater(stderr, expected / 1.5)
        self.assertLess(stderr, expected * 1.5)

    def test_from_edge_times(self):
        print("transfer from edge times against the schedule")
        ref_edges = self.schedule + self.ref
        fb_edges = self.schedule + self.fb(-1.5, -25.0)
        ref = loop.scheduled_phases(ref_edges, self.schedule)
        fb = loop.scheduled_phases(fb_edges, self.schedule)
        gain, phase, _ = self.measured(ref, fb)
        self.assertAlmostEqual(gain, -1.5, delta=0.05)
        self.assertAlmostEqual(phase, -25.0, delta=2.0)

    def test_sign_and_lag_show(self):
        print("a swapped sign or another lag reads as such")
        gain, phase, _ = self.measured(self.ref, -self.fb(-3.0, -40.0))
        self.assertAlmostEqual(gain, -3.0, delta=0.05)
        self.assertAlmostEqual(phase, 140.0, delta=2.0)
        _, phase, _ = self.measured(-self.ref, self.fb(-3.0, -40.0))
        self.assertAlmostEqual(phase, 140.0, delta=2.0)
        _, phase, _ = self.measured(self.ref, self.fb(-3.0, -80.0))
        self.assertAlmostEqual(phase, -80.0, delta=2.0)
        _, phase, _ = self.measured(self.ref, self.fb(-3.0, 40.0))
        self.assertAlmostEqual(phase, 40.0, delta=2.0)
        gain, _, _ = self.measured(self.ref, self.fb(-9.02, -40.0))
        self.assertAlmostEqual(gain, -9.02, delta=0.05)

    def test_scatter_beyond_the_limit_fails(self):
        with self.assertRaises(MeasureError):
            self.measured(self.ref, self.fb(-3.0, -40.0, noise=3e-12))

    def test_garbled_fails(self):
        fb = self.fb(-3.0, -40.0)
        broken = fb.copy()
        broken[100] = np.nan
        cases = [(self.schedule[self.fit], self.ref[self.fit], broken[self.fit]),
                 (self.schedule[80:87], self.ref[80:87], fb[80:87]),
                 (self.schedule[self.fit], self.ref[self.fit], fb[81:]),
                 (self.schedule[81:], self.ref[self.fit], fb[self.fit]),
                 (self.schedule[self.fit], np.full(80, 30e-12), fb[self.fit]),
                 (self.schedule[self.fit][::-1], self.ref[self.fit], fb[self.fit])]
        for times, ref, fb_phases in cases:
            with self.assertRaises(MeasureError):
                loop.transfer(times, ref, fb_phases)


class WorseTransfer(unittest.TestCase):
    def test_higher_in_both_orders(self):
        print("the higher transfer of N = 25 and 26")
        self.assertEqual(loop.worse_transfer({25: -2.5, 26: -3.1}), -2.5)
        self.assertEqual(loop.worse_transfer({25: -3.1, 26: -2.5}), -2.5)
        self.assertEqual(loop.worse_transfer({26: -2.9, 25: -3.4}), -2.9)

    def test_missing_or_garbled_fails(self):
        for gains in ({25: -2.5}, {}, {25: -2.5, 26: math.nan}, {25: -2.5, 26: -3.0, 27: -1.0}):
            with self.assertRaises(MeasureError):
                loop.worse_transfer(gains)


class TransferDeck(unittest.TestCase):
    def setUp(self):
        self.params = model.load_params(ROOT / "tests" / "cases" / "params_slow.json", "plant")

    def test_oscillator_at_the_lock_point(self):
        print("behavioural oscillator at the parameter set's lock point")
        oscillator = loop.transfer_oscillator(self.params, 26, 13, 1.08, 0.61)
        vint = model.lock_vint(self.params, 13, 26)
        self.assertEqual(oscillator["ratio"], 26)
        self.assertAlmostEqual(oscillator["f0"] / 5.2e9, 1, places=12)
        self.assertEqual(oscillator["vi0"], vint)
        self.assertEqual(oscillator["ki1"], model.kvi(self.params, 13, vint))
        self.assertEqual(oscillator["kp1"], model.kvp(self.params, 13))
        self.assertEqual((oscillator["ki2"], oscillator["kp2"], oscillator["vp0"], oscillator["high"]),
                         (0.0, 0.0, 0.61, 1.08))
        with self.assertRaises(model.ModelError):
            loop.transfer_oscillator(self.params, 26, 0, 1.08, 0.61)

    def test_icp_code_in_the_deck(self):
        print("icp code of the settling run's deck")
        with tempfile.NamedTemporaryFile("w", suffix=".sp") as header, \
                mock.patch.dict(os.environ, {"SIGNOFF_HEADER": header.name, "SIGNOFF_NETLIST": header.name}):
            oscillator = loop.transfer_oscillator(self.params, 26, 13, 1.08, 0.61)
            nominal, release, _ = loop.timing()
            codes = {7: [1.08, 1.08, 1.08, 0.0], 5: [1.08, 0.0, 1.08, 0.0], 12: [0.0, 0.0, 1.08, 1.08]}
            for icp, levels in codes.items():
                deck = loop.settle_deck(1.08, 0.6, 0.61, nominal, release, 10e-9, oscillator, icp=icp)
                for bit, level in enumerate(levels):
                    self.assertIn(f"Vicp{bit} icp{bit} 0 {level}\n", deck)
            default = loop.settle_deck(1.08, 0.6, 0.61, nominal, release, 10e-9, oscillator)
            self.assertEqual(default, loop.settle_deck(1.08, 0.6, 0.61, nominal, release, 10e-9, oscillator,
                                                       icp=7))


class StartedRun(unittest.TestCase):
    DECK = "* settling\n.options method=trap klu minbreak=1e-13\n.end\n"

    def wave(self, folder, vint):
        Path(folder, "settle.txt").write_text(f" time v(vint)\n 0 {vint}\n 1e-9 {vint}\n")
        return "log"

    def test_dropped_ic_runs_again_without_klu(self):
        print("a run that loses vint's .ic runs again on the default solver")
        with tempfile.TemporaryDirectory() as folder:
            decks = []
            with mock.patch.object(loop.spice, "run_any_solver", lambda deck, f, name: self.wave(f, 0.311)), \
                    mock.patch.object(loop.spice, "run", lambda deck, f, name: decks.append(deck) or self.wave(f, 0.540)):
                _, _, wave = loop.started_run(self.DECK, folder, "closed", 0.540)
            self.assertEqual(len(decks), 1)
            self.assertNotIn("klu", decks[0])
            self.assertAlmostEqual(wave["v(vint)"][0], 0.540)

    def test_held_ic_runs_once(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.object(loop.spice, "run_any_solver", lambda deck, f, name: self.wave(f, 0.540)), \
                    mock.patch.object(loop.spice, "run", side_effect=AssertionError("ran again")):
                loop.started_run(self.DECK, folder, "closed", 0.540)

    def test_dropped_on_both_solvers_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.object(loop.spice, "run_any_solver", lambda deck, f, name: self.wave(f, 0.311)), \
                    mock.patch.object(loop.spice, "run", lambda deck, f, name: self.wave(f, 0.311)):
                with self.assertRaises(MeasureError):
                    loop.started_run(self.DECK, folder, "closed", 0.540)
            with mock.patch.object(loop.spice, "run_any_solver", lambda deck, f, name: self.wave(f, 0.311)):
                with self.assertRaises(MeasureError):
                    loop.started_run(self.DECK.replace(" klu", ""), folder, "closed", 0.540)


if __name__ == "__main__":
    unittest.main()
