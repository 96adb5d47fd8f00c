"""Known answers of the pump bench"""

import importlib.util
import math
import unittest
from pathlib import Path

from nitka.measure import MeasureError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "pump.py"
spec = importlib.util.spec_from_file_location("pump_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


class Worst(unittest.TestCase):
    def test_largest_magnitude_keeps_its_sign_in_either_order(self):
        self.assertEqual(bench.largest_magnitude({0.35: -18.7, 0.85: 15.0}), (0.35, -18.7))
        self.assertEqual(bench.largest_magnitude({0.35: 15.0, 0.85: -18.7}), (0.85, -18.7))
        self.assertEqual(bench.largest_magnitude({0.35: -3.0, 0.85: 4.0}), (0.85, 4.0))

    def test_highest_in_either_order(self):
        self.assertEqual(bench.highest({0.35: -64.9, 0.85: -65.2}), (0.35, -64.9))
        self.assertEqual(bench.highest({0.35: -65.2, 0.85: -64.9}), (0.85, -64.9))

    def test_empty_or_garbled_values_fail(self):
        for values in ({}, {0.35: math.nan}, {0.35: 1.0, 0.85: math.inf}):
            with self.assertRaises(MeasureError):
                bench.largest_magnitude(values)
            with self.assertRaises(MeasureError):
                bench.highest(values)


class Spur(unittest.TestCase):
    def test_sideband_of_a_known_ripple(self):
        # 150 MHz/V times 1 mV is 150 kHz of peak deviation at 200 MHz: beta 7.5e-4, sideband beta/2
        at_oscillator = 20 * math.log10(7.5e-4 / 2)
        spur = bench.spur_dbc(150e6, 1e-3, 170e6, 0.0, 200e6, 1)
        self.assertAlmostEqual(spur, at_oscillator, places=9)
        self.assertAlmostEqual(at_oscillator, -68.52, places=2)

    def test_divider_takes_six_decibels(self):
        self.assertAlmostEqual(bench.spur_dbc(150e6, 1e-3, 170e6, 0.0, 200e6, 2),
                               bench.spur_dbc(150e6, 1e-3, 170e6, 0.0, 200e6, 1) - 20 * math.log10(2), places=9)

    def test_double_ripple_is_six_decibels_up(self):
        self.assertAlmostEqual(bench.spur_dbc(150e6, 2e-3, 170e6, 0.0, 200e6, 2)
                               - bench.spur_dbc(150e6, 1e-3, 170e6, 0.0, 200e6, 2), 20 * math.log10(2), places=9)

    def test_ripples_add_with_their_phases(self):
        # 1 mV on vprop at 150 MHz/V against 0.5 mV on vint at 300 MHz/V: in phase they double, opposed they cancel
        together = bench.spur_dbc(150e6, 1e-3, 300e6, 0.5e-3, 200e6, 2)
        self.assertAlmostEqual(together, bench.spur_dbc(150e6, 2e-3, 300e6, 0.0, 200e6, 2), places=9)
        with self.assertRaises(MeasureError):
            bench.spur_dbc(150e6, 1e-3, 300e6, -0.5e-3, 200e6, 2)
        quadrature = bench.spur_dbc(150e6, 1e-3, 300e6, 0.5e-3j, 200e6, 2)
        self.assertAlmostEqual(quadrature, bench.spur_dbc(150e6, math.sqrt(2) * 1e-3, 300e6, 0, 200e6, 2), places=9)

    def test_bad_gains_fail(self):
        for arguments in ((0, 1e-3, 170e6, 0, 200e6, 2), (150e6, 1e-3, -1, 0, 200e6, 2),
                          (150e6, 1e-3, 170e6, 0, 0, 2), (150e6, 1e-3, 170e6, 0, 200e6, 0)):
            with self.assertRaises(MeasureError):
                bench.spur_dbc(*arguments)


class Band(unittest.TestCase):
    def test_band_from_two_ends(self):
        # 1/f^2 = a + b code: f(0) = 5.6 GHz and f(31) = 4.7 GHz
        a = 5.6e9 ** -2
        b = (4.7e9 ** -2 - a) / 31
        for code in (0, 11, 19, 31):
            target = (a + b * code) ** -0.5
            self.assertEqual(bench.band_for(target, 0, 5.6e9, 31, 4.7e9), code)
        self.assertEqual(bench.band_for(6e9, 0, 5.6e9, 31, 4.7e9), 0)
        self.assertEqual(bench.band_for(4e9, 0, 5.6e9, 31, 4.7e9), 31)

    def test_rising_frequency_with_code_fails(self):
        with self.assertRaises(MeasureError):
            bench.band_for(5.2e9, 0, 4.7e9, 31, 5.6e9)
        with self.assertRaises(MeasureError):
            bench.band_for(5.2e9, 0, 0.0, 31, 4.7e9)


class Interpolate(unittest.TestCase):
    def test_value_at_the_zero(self):
        cycles = [{"offset": -24e-12, "vprop": 3.0e-3}, {"offset": -4e-12, "vprop": 2.6e-3}]
        self.assertAlmostEqual(bench.interpolate(cycles, "vprop", -14e-12), 2.8e-3, places=12)
        self.assertAlmostEqual(bench.interpolate(list(reversed(cycles)), "vprop", -14e-12), 2.8e-3, places=12)

    def test_one_offset_fails(self):
        with self.assertRaises(MeasureError):
            bench.interpolate([{"offset": -4e-12, "vprop": 1e-3}], "vprop", 0.0)
        with self.assertRaises(MeasureError):
            bench.interpolate([{"offset": -4e-12, "vprop": 1e-3}, {"offset": -4e-12, "vprop": 2e-3}], "vprop", 0.0)


if __name__ == "__main__":
    unittest.main()
