"""Known answers of the PFD and pump measurements"""

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from nitka import pumps
from nitka.measure import MeasureError


def pulse(time, start, width, height, edge=10e-12):
    """Trapezoid of the given height, width measured at half height."""
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
    return height * (rise - fall)


class WindowCharges(unittest.TestCase):
    def test_pulses_in_their_windows(self):
        time = np.linspace(0, 15e-9, 15001)
        current = pulse(time, 2e-9, 0.4e-9, 100e-6) - pulse(time, 7e-9, 0.2e-9, 50e-6)
        charges = pumps.window_charges(time, current, [0, 5e-9, 10e-9, 15e-9])
        np.testing.assert_allclose(charges, [40e-15, -10e-15, 0.0], atol=1e-19)

    def test_windows_must_rise_and_lie_inside(self):
        time = np.linspace(0, 10e-9, 101)
        current = np.ones_like(time)
        for starts in ([5e-9, 1e-9], [1e-9], [0, 11e-9], [-1e-9, 5e-9]):
            with self.assertRaises(MeasureError):
                pumps.window_charges(time, current, starts)

    def test_garbled_trace_fails(self):
        time = np.linspace(0, 10e-9, 101)
        current = np.ones_like(time)
        current[50] = np.nan
        with self.assertRaises(MeasureError):
            pumps.window_charges(time, current, [0, 5e-9])
        with self.assertRaises(MeasureError):
            pumps.window_charges(time[:-1], np.ones(101), [0, 5e-9])


class Fourier(unittest.TestCase):
    def test_amplitude_and_phase_of_a_ripple_on_a_drift(self):
        period = 5e-9
        time = np.arange(0, 12e-9, 2e-12)
        ripple = 3e-3 * np.cos(2 * np.pi * (time - 1e-9) / period - 0.7)
        drift = 0.6 - 4e-3 * time / 10e-9
        phasor = pumps.fourier(time, ripple + drift, 1e-9, period)
        self.assertAlmostEqual(abs(phasor), 3e-3, delta=3e-6)
        self.assertAlmostEqual(np.angle(phasor), -0.7, delta=2e-3)

    def test_second_harmonic_is_not_the_fundamental(self):
        time = np.arange(0, 10e-9, 1e-12)
        phasor = pumps.fourier(time, 1e-3 * np.sin(4 * np.pi * time / 5e-9), 0, 5e-9)
        self.assertLess(abs(phasor), 1e-6)

    def test_window_outside_the_trace_fails(self):
        time = np.arange(0, 6e-9, 1e-12)
        with self.assertRaises(MeasureError):
            pumps.fourier(time, np.zeros_like(time), 2e-9, 5e-9)
        with self.assertRaises(MeasureError):
            pumps.fourier(time, np.zeros_like(time), 0, 0)


class ZeroOffset(unittest.TestCase):
    def test_zero_of_a_line(self):
        offsets = np.array([-25e-12, -5e-12])
        charges = 0.33e-3 * (offsets + 17e-12)
        zero, slope = pumps.zero_offset(offsets, charges)
        self.assertAlmostEqual(zero * 1e12, -17.0, places=9)
        self.assertAlmostEqual(slope, 0.33e-3, delta=1e-12)

    def test_points_in_either_order(self):
        zero, _ = pumps.zero_offset([-5e-12, -25e-12], [0.33e-3 * 12e-12, -0.33e-3 * 8e-12])
        self.assertAlmostEqual(zero * 1e12, -17.0, places=9)

    def test_single_point_needs_the_slope(self):
        zero, _ = pumps.zero_offset([4e-12], [2e-15], slope=0.4e-3)
        self.assertAlmostEqual(zero * 1e12, -1.0, places=9)
        with self.assertRaises(MeasureError):
            pumps.zero_offset([4e-12], [2e-15])

    def test_falling_line_means_swapped_up_and_dn(self):
        with self.assertRaises(MeasureError):
            pumps.zero_offset([-25e-12, -5e-12], [2e-15, -2e-15])

    def test_garbled_input_fails(self):
        for offsets, charges in (([1e-12, 1e-12], [0, 1e-15]), ([1e-12], [0, 1e-15]), ([], []),
                                 ([0, np.nan], [0, 1e-15])):
            with self.assertRaises(MeasureError):
                pumps.zero_offset(offsets, charges)


class Edges(unittest.TestCase):
    def test_overlap_runs_from_the_later_rise_to_the_earlier_fall(self):
        self.assertAlmostEqual(pumps.overlap(1.00e-9, 1.45e-9, 1.02e-9, 1.44e-9), 0.42e-9, delta=1e-18)
        self.assertAlmostEqual(pumps.overlap(1.02e-9, 1.44e-9, 1.00e-9, 1.45e-9), 0.42e-9, delta=1e-18)

    def test_overlap_of_pulses_apart_or_reversed_fails(self):
        with self.assertRaises(MeasureError):
            pumps.overlap(1e-9, 1.2e-9, 1.3e-9, 1.5e-9)
        with self.assertRaises(MeasureError):
            pumps.overlap(1.4e-9, 1e-9, 1e-9, 1.4e-9)

    def test_single_edge(self):
        self.assertEqual(pumps.single_edge([1e-9, 6e-9, 11e-9], 5e-9, 10e-9, "ref"), 6e-9)
        for edges in ([1e-9, 11e-9], [6e-9, 7e-9]):
            with self.assertRaises(MeasureError):
                pumps.single_edge(edges, 5e-9, 10e-9, "ref")

    def test_schedule_places_the_compared_edges(self):
        ref, fb, rises = pumps.schedule([-10e-12, 5e-12])
        first = pumps.FIRST_FALL + 2 * pumps.PRE_PULSE + pumps.LEAD
        np.testing.assert_allclose(rises, [first, first + pumps.T_REF])
        ref_rises = [time for time, high in ref if high]
        fb_rises = [time for time, high in fb if high]
        np.testing.assert_allclose(np.array(fb_rises) - np.array(ref_rises), [-10e-12, -10e-12, 5e-12],
                                   atol=1e-18)
        with self.assertRaises(MeasureError):
            pumps.schedule([])

    def test_schedule_with_sooner_pulses(self):
        ref, fb, rises = pumps.schedule([-18e-12, -18e-12, 2e-12], 0.35e-9, 0.3e-9, 0.8e-9)
        np.testing.assert_allclose(rises, [1.75e-9, 6.75e-9, 11.75e-9], atol=1e-18)
        np.testing.assert_allclose([time for time, high in ref if not high][:2], [0.35e-9, 0.95e-9], atol=1e-18)
        self.assertEqual(ref[1], (0.65e-9, True))
        np.testing.assert_allclose([time for time, _ in fb][:3], [0.332e-9, 0.632e-9, 0.932e-9], atol=1e-18)
        for timing in ((0.0, 0.3e-9, 0.8e-9), (0.35e-9, -0.3e-9, 0.8e-9), (0.35e-9, 0.3e-9, 0.0)):
            with self.assertRaises(MeasureError):
                pumps.schedule([0.0, 0.0], *timing)


class Noise(unittest.TestCase):
    def test_density_interpolates_on_log_scales(self):
        frequency = [1e3, 1e5]
        self.assertAlmostEqual(pumps.density_at(frequency, [1e-20, 1e-22], 1e4), 1e-21, delta=1e-30)

    def test_band_density_of_white_and_flicker_noise(self):
        frequency = np.geomspace(1e3, 1e9, 61)
        self.assertAlmostEqual(pumps.band_density(frequency, np.full(61, 4e-22), 1e4, 5e6) / 4e-22, 1, places=6)
        flicker = 1e-16 / frequency
        expected = 1e-16 * math.log(5e6 / 1e4) / (5e6 - 1e4)
        self.assertAlmostEqual(pumps.band_density(frequency, flicker, 1e4, 5e6) / expected, 1, delta=1e-4)

    def test_spectrum_must_hold_the_frequency_and_be_positive(self):
        with self.assertRaises(MeasureError):
            pumps.density_at([1e3, 1e6], [1e-20, 1e-21], 1e7)
        with self.assertRaises(MeasureError):
            pumps.density_at([1e3, 1e6], [1e-20, 0], 1e4)
        with self.assertRaises(MeasureError):
            pumps.density_at([1e6, 1e3], [1e-20, 1e-21], 1e4)
        with self.assertRaises(MeasureError):
            pumps.band_density([1e3, 1e6], [1e-20, 1e-21], 1e5, 1e4)

    def test_noise_table_from_a_log(self):
        log = ("noise\n@cpp@\nIndex   frequency       onoise_spectrum\n-----\n"
               "0\t1.000000e+03\t3.630000e-10\n1\t1.258925e+03\t3.300000e-10\n@end@\n"
               "@cpi@\n0\t1.000000e+03\t4.460000e-10\n1\t1.258925e+03\t4.000000e-10\n@end@\n")
        frequency, amplitude = pumps.noise_spectrum(log, "cpp")
        np.testing.assert_allclose(frequency, [1e3, 1.258925e3])
        np.testing.assert_allclose(amplitude, [3.63e-10, 3.3e-10])
        np.testing.assert_allclose(pumps.noise_spectrum(log, "cpi")[1], [4.46e-10, 4e-10])
        with self.assertRaises(MeasureError):
            pumps.noise_spectrum(log, "edge")
        with self.assertRaises(MeasureError):
            pumps.noise_spectrum("@cpp@\n0 1e3 garbled\n@end@\n", "cpp")

    def test_switching_jitter(self):
        # 1e-22 A^2/Hz over 20 ps is 1e-33 C^2, or 31.6 aC rms, over 100 uA
        self.assertAlmostEqual(pumps.switching_jitter(1e-22, 20e-12, 100e-6), math.sqrt(1e-33) / 100e-6,
                               delta=1e-22)
        self.assertAlmostEqual(pumps.switching_jitter(1e-22, 20e-12, 50e-6) /
                               pumps.switching_jitter(1e-22, 20e-12, 100e-6), 2, places=9)
        with self.assertRaises(MeasureError):
            pumps.switching_jitter(0, 20e-12, 100e-6)

    def test_printed_value(self):
        self.assertEqual(pumps.printed("leak = 1.5e-11\nleak = 2.5e-11\n", "leak"), 2.5e-11)
        for log in ("nothing here\n", "leak = nan\n", "leak = garbled\n"):
            with self.assertRaises(MeasureError):
                pumps.printed(log, "leak")


class Superposition(unittest.TestCase):
    def test_codes_from_bits(self):
        legs = [6e-6, 12e-6, 24e-6, 48e-6]
        base = 60e-6
        currents = pumps.superpose(base, [base + leg for leg in legs])
        self.assertEqual(len(currents), 16)
        self.assertAlmostEqual(currents[0], 60e-6, delta=1e-15)
        self.assertAlmostEqual(currents[7], 102e-6, delta=1e-15)
        self.assertAlmostEqual(currents[8], 108e-6, delta=1e-15)
        self.assertAlmostEqual(currents[15], 150e-6, delta=1e-15)

    def test_missing_bit_fails(self):
        with self.assertRaises(MeasureError):
            pumps.superpose(60e-6, [66e-6, 72e-6, 84e-6])


class CycleFigures(unittest.TestCase):
    def write(self, folder, time, columns):
        path = Path(folder) / "pump.txt"
        names = ["time"] + list(columns)
        rows = np.column_stack([time] + [columns[name] for name in columns])
        path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                          for row in rows) + "\n")
        return path

    def test_offset_charge_and_widths_of_synthetic_cycles(self):
        offsets = [-20e-12, -20e-12, 0.0]
        ref_edges, fb_edges, rises = pumps.schedule(offsets)
        time = np.arange(0, rises[-1] + pumps.T_REF / 2 + 5e-12, 1e-12)

        def clock(edges):
            level = np.full_like(time, 1.2)
            for edge, high in edges:
                level = np.where(time >= edge, 1.2 if high else 0.0, level)
            return level

        up = sum(pulse(time, rise, 0.43e-9, 1.2) for rise in rises)
        dn = sum(pulse(time, rise + offset, 0.43e-9 - offset, 1.2) for rise, offset in zip(rises, offsets))
        dn = np.clip(dn, 0, 1.2)
        integral = sum(pulse(time, rise, 0.43e-9, 400e-6) - pulse(time, rise + offset, 0.43e-9 - offset, 400e-6)
                       for rise, offset in zip(rises, offsets))
        columns = {"v(ref)": clock(ref_edges), "v(fb)": clock(fb_edges), "v(up)": up, "v(dn)": dn,
                   "i(vprop_meter)": np.zeros_like(time), "i(vint_meter)": integral,
                   "v(vprop)": 0.6 + 1e-3 * np.cos(2 * np.pi * time / pumps.T_REF), "v(vint)": np.full_like(time, 0.6)}
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, time, columns)
            cycles = pumps.cycle_figures(path, 1.2, offsets, rises, 1, "synthetic")
        self.assertEqual(len(cycles), 2)
        self.assertAlmostEqual(cycles[0]["offset"] * 1e12, -20.0, delta=0.01)
        self.assertAlmostEqual(cycles[1]["offset"] * 1e12, 0.0, delta=0.01)
        # fb leads by 20 ps, so DN is on 20 ps longer and the integral pump loses 8 fC
        self.assertAlmostEqual(cycles[0]["charge"] * 1e15, -8.0, delta=0.01)
        self.assertAlmostEqual(cycles[0]["dn"] * 1e12 - cycles[0]["up"] * 1e12, 20.0, delta=0.01)
        self.assertAlmostEqual(cycles[0]["both"] * 1e12, 430.0, delta=0.01)
        self.assertAlmostEqual(abs(cycles[1]["vprop"]) * 1e3, 1.0, delta=1e-3)
        self.assertAlmostEqual(cycles[1]["vint_level"], 0.6, places=9)

    def test_warm_cycle_inside_the_first_half_period(self):
        offsets = [-15e-12, -15e-12, 5e-12]
        ref_edges, fb_edges, rises = pumps.schedule(offsets, 0.35e-9, 0.3e-9, 0.8e-9)
        self.assertLess(rises[0], pumps.T_REF / 2)
        time = np.arange(0, rises[-1] + pumps.T_REF / 2 + 5e-12, 1e-12)

        def clock(edges):
            level = np.full_like(time, 1.2)
            for edge, high in edges:
                ramp = np.clip((time - edge) / 10e-12 + 0.5, 0, 1)
                level = np.where(time > edge - 5e-12, 1.2 * (ramp if high else 1 - ramp), level)
            return level

        width = 0.41e-9
        up = sum(pulse(time, rise, width, 1.2) for rise in rises)
        dn = sum(pulse(time, rise + offset, width - offset, 1.2) for rise, offset in zip(rises, offsets))
        # 300 uA into vint while UP alone is on, so a lead of 5 ps gives 1.5 fC
        integral = sum(pulse(time, rise, width, 300e-6) - pulse(time, rise + offset, width - offset, 300e-6)
                       for rise, offset in zip(rises, offsets))
        columns = {"v(ref)": clock(ref_edges), "v(fb)": clock(fb_edges), "v(up)": up, "v(dn)": np.clip(dn, 0, 1.2),
                   "i(vprop_meter)": np.zeros_like(time), "i(vint_meter)": integral,
                   "v(vprop)": np.full_like(time, 0.6), "v(vint)": np.full_like(time, 0.85)}
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, time, columns)
            cycles = pumps.cycle_figures(path, 1.2, offsets, rises, 1, "synthetic")
            with self.assertRaises(MeasureError):
                pumps.cycle_figures(path, 1.2, offsets, rises, 0, "synthetic")
            with self.assertRaises(MeasureError):
                pumps.cycle_figures(path, 1.2, offsets, rises[1:], 1, "synthetic")
        self.assertEqual(len(cycles), 2)
        self.assertAlmostEqual(cycles[0]["charge"] * 1e15, -4.5, delta=0.01)
        self.assertAlmostEqual(cycles[1]["charge"] * 1e15, 1.5, delta=0.01)
        self.assertAlmostEqual(cycles[0]["offset"] * 1e12, -15.0, delta=0.01)
        self.assertAlmostEqual(cycles[1]["offset"] * 1e12, 5.0, delta=0.01)
        self.assertAlmostEqual(cycles[0]["vint_level"], 0.85, places=9)

    def test_missing_column_fails(self):
        offsets = [0.0, 0.0]
        _, _, rises = pumps.schedule(offsets)
        time = np.arange(0, rises[-1] + pumps.T_REF / 2 + 1e-12, 10e-12)
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, time, {"v(ref)": np.zeros_like(time)})
            with self.assertRaises((MeasureError, KeyError)):
                pumps.cycle_figures(path, 1.2, offsets, rises, 1, "synthetic")


class Reaches(unittest.TestCase):
    def test_short_missing_and_whole_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pump_0.txt"
            self.assertFalse(pumps.reaches(path, 2e-9))
            path.write_text(" time v(vint)\n 0 0.5\n 1e-9 0.5\n 2e-9 0.5\n")
            self.assertTrue(pumps.reaches(path, 2e-9))
            self.assertFalse(pumps.reaches(path, 3e-9))
            path.write_text(" time v(vint)\n 0 0.5\n")
            self.assertFalse(pumps.reaches(path, 2e-9))


if __name__ == "__main__":
    unittest.main()
