"""Known answers of the bench measurements"""

import tempfile
import unittest
from pathlib import Path

import numpy as np

from nitka.measure import (MeasureError, average, crossings, frequency, phase_errors,
                           read_wrdata, worst)


def clock(time, period, delay, high=1.2, duty=0.5, edge=20e-12):
    """Trapezoidal clock with linear edges, first rising edge centred on delay."""
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return high * (rise - fall)


class Crossings(unittest.TestCase):
    def test_rising_and_falling_edges_of_a_clock(self):
        time = np.arange(0, 20e-9, 1e-12)
        values = clock(time, 5e-9, 1e-9, duty=0.3)
        rises = crossings(time, values, 0.6)
        falls = crossings(time, values, 0.6, edge="fall")
        np.testing.assert_allclose(rises, [1e-9, 6e-9, 11e-9, 16e-9], atol=1e-14)
        np.testing.assert_allclose(falls, [2.5e-9, 7.5e-9, 12.5e-9, 17.5e-9], atol=1e-14)

    def test_unknown_edge_fails(self):
        time = np.arange(0, 1e-9, 1e-12)
        with self.assertRaises(MeasureError):
            crossings(time, np.sin(time * 1e10), 0.0, edge="both")


class Frequency(unittest.TestCase):
    def test_sine_at_five_gigahertz(self):
        time = np.arange(0, 10e-9, 2e-12)
        values = 0.7 * np.sin(2 * np.pi * 5.0e9 * time + 0.3)
        self.assertAlmostEqual(frequency(time, values, 0.0, start=1e-9) / 5.0e9, 1.0, places=5)

    def test_clock_with_uneven_duty_counts_whole_periods(self):
        time = np.arange(0, 50e-9, 1e-12)
        values = clock(time, 5e-9, 0.7e-9, duty=0.2)
        self.assertAlmostEqual(frequency(time, values, 0.6) / 200e6, 1.0, places=6)

    def test_too_few_periods_fail(self):
        time = np.arange(0, 2e-9, 1e-12)
        with self.assertRaises(MeasureError):
            frequency(time, np.sin(2 * np.pi * 1e9 * time), 0.0)

    def test_flat_trace_fails(self):
        time = np.arange(0, 2e-9, 1e-12)
        with self.assertRaises(MeasureError):
            frequency(time, np.zeros_like(time), 0.6)


class PhaseErrors(unittest.TestCase):
    time = np.arange(0, 60e-9, 1e-12)

    def test_lagging_feedback_is_positive(self):
        ref = clock(self.time, 5e-9, 1e-9)
        fb = clock(self.time, 5e-9, 1e-9 + 60e-12, duty=0.1)
        edges, errors = phase_errors(self.time, ref, fb, 0.6)
        np.testing.assert_allclose(errors, 60e-12, atol=1e-15)
        np.testing.assert_allclose(edges[:2], [1e-9, 6e-9], atol=1e-14)

    def test_leading_feedback_is_negative(self):
        ref = clock(self.time, 5e-9, 1e-9)
        fb = clock(self.time, 5e-9, 1e-9 - 35e-12, duty=0.1)
        _, errors = phase_errors(self.time, ref, fb, 0.6)
        np.testing.assert_allclose(errors, -35e-12, atol=1e-15)

    def test_error_that_grows_each_cycle(self):
        ref = clock(self.time, 5e-9, 1e-9)
        fb = clock(self.time, 5.01e-9, 1e-9, duty=0.1)
        _, errors = phase_errors(self.time, ref, fb, 0.6)
        np.testing.assert_allclose(np.diff(errors), 10e-12, atol=1e-15)

    def test_start_skips_early_feedback_edges(self):
        ref = clock(self.time, 5e-9, 1e-9)
        fb = clock(self.time, 5e-9, 1.2e-9, duty=0.1)
        edges, errors = phase_errors(self.time, ref, fb, 0.6, start=20e-9)
        self.assertAlmostEqual(edges[0], 21e-9, delta=1e-14)
        np.testing.assert_allclose(errors, 200e-12, atol=1e-15)

    def test_missing_feedback_fails(self):
        ref = clock(self.time, 5e-9, 1e-9)
        with self.assertRaises(MeasureError):
            phase_errors(self.time, ref, np.zeros_like(self.time), 0.6)


class Worst(unittest.TestCase):
    def test_largest_magnitude_in_either_order(self):
        self.assertEqual(worst([-30e-12, 10e-12, 5e-12]), 30e-12)
        self.assertEqual(worst([5e-12, 10e-12, -30e-12]), 30e-12)
        self.assertEqual(worst([12e-12, -3e-12]), 12e-12)
        self.assertEqual(worst([-3e-12, 12e-12]), 12e-12)

    def test_empty_or_not_finite_fails(self):
        with self.assertRaises(MeasureError):
            worst([])
        with self.assertRaises(MeasureError):
            worst([1.0, float("nan")])


class Average(unittest.TestCase):
    def test_ramp_and_constant(self):
        time = np.linspace(0, 10e-9, 1001)
        self.assertAlmostEqual(average(time, np.full_like(time, 2e-3), 1e-9, 9e-9), 2e-3, places=12)
        self.assertAlmostEqual(average(time, time * 1e9, 2e-9, 6e-9), 4.0, places=9)

    def test_window_outside_trace_fails(self):
        time = np.linspace(0, 10e-9, 11)
        with self.assertRaises(MeasureError):
            average(time, time, 5e-9, 12e-9)


class ReadWrdata(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        path = folder / "wave.txt"
        path.write_text(text)
        return path

    def test_columns_by_name(self):
        path = self.write(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
        time, columns = read_wrdata(path)
        np.testing.assert_allclose(time, [0, 1e-9, 2e-9])
        np.testing.assert_allclose(columns["v(b)"], [2, 4, 6])
        np.testing.assert_allclose(columns["v(a)"], [1, 3, 5])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            read_wrdata(Path(tempfile.mkdtemp()) / "none.txt")

    def test_garbled_files_fail(self):
        for text in (" time v(a)\n 0 1\n 1e-9 x\n 2e-9 3\n",
                     " time v(a)\n 0 1\n 1e-9 2 7\n 2e-9 3\n",
                     " time v(a)\n 0 1\n 2e-9 nan\n 3e-9 3\n",
                     " time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n",
                     " v(a) v(b)\n 0 1\n 1 2\n 2 3\n",
                     " time v(a)\n 0 1\n"):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                read_wrdata(self.write(text))


if __name__ == "__main__":
    unittest.main()
