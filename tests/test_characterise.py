"""Known answers of the block measurements"""

import math
import unittest

import numpy as np

from nitka import characterise
from nitka.measure import MeasureError


def basis_frequencies(offset, terms):
    return {0: 1 / math.sqrt(offset),
            **{1 << bit: 1 / math.sqrt(offset + term) for bit, term in enumerate(terms)}}


class Printed(unittest.TestCase):
    def test_last_value_of_a_name(self):
        log = "rp_ohm = 2.9e4\nci_f = 5.0e-11\nrp_ohm = 3.0e4\n"
        self.assertEqual(characterise.printed(log, "rp_ohm"), 3.0e4)

    def test_missing_and_garbled_values_fail(self):
        for log in ("ci_f = 5e-11\n", "rp_ohm = nan\n", "rp_ohm = thirty\n"):
            with self.subTest(log=log), self.assertRaises(MeasureError):
                characterise.printed(log, "rp_ohm")


class Bands(unittest.TestCase):
    OFFSET = 1 / 5.6e9 ** 2
    TERMS = [0.4e-21, 0.8e-21, 1.6e-21, 3.2e-21, 6.4e-21]

    def test_fit_returns_each_bit_and_predicts_a_combined_code(self):
        offset, terms = characterise.fit_bands(basis_frequencies(self.OFFSET, self.TERMS))
        self.assertAlmostEqual(offset / self.OFFSET, 1.0, places=9)
        np.testing.assert_allclose(terms, self.TERMS, rtol=1e-6)
        expected = 1 / math.sqrt(self.OFFSET + self.TERMS[0] + self.TERMS[3])
        self.assertAlmostEqual(characterise.fitted_frequency((offset, terms), 9) / expected, 1.0, places=9)

    def test_nearest_band_in_both_directions(self):
        fit = (self.OFFSET, self.TERMS)
        for target in (5.0e9, 5.2e9):
            band = characterise.nearest_band(fit, target)
            gaps = [abs(characterise.fitted_frequency(fit, code) - target) for code in range(32)]
            self.assertEqual(gaps[band], min(gaps))
        self.assertEqual(characterise.nearest_band(fit, 6e9), 0)
        self.assertEqual(characterise.nearest_band(fit, 3e9), 31)

    def test_a_bit_that_raises_the_frequency_fails(self):
        terms = list(self.TERMS)
        terms[2] = -terms[2]
        with self.assertRaises(MeasureError):
            characterise.fit_bands(basis_frequencies(self.OFFSET, terms))

    def test_missing_code_fails(self):
        basis = basis_frequencies(self.OFFSET, self.TERMS)
        del basis[4]
        with self.assertRaises(MeasureError):
            characterise.fit_bands(basis)

    def test_table_carries_the_measured_shape_to_fitted_bands(self):
        fit = (self.OFFSET, self.TERMS)
        vint = [0.35, 0.6, 0.85]
        change = np.array([2e-22, 0.0, -1e-22])
        measured = {}
        for band in (11, 18):
            base = 1 / characterise.fitted_frequency(fit, band) ** 2
            measured[band] = (vint, list(1 / np.sqrt(base + change)))
        shape = characterise.tuning_shape(measured, 0.6)
        np.testing.assert_allclose(shape[1], change, rtol=1e-6, atol=1e-30)
        table = characterise.band_table(fit, shape, measured)
        self.assertEqual(len(table), 32)
        self.assertEqual(table[11]["source"], "simulated")
        self.assertEqual(table[5]["source"], "fitted")
        expected = 1 / math.sqrt(1 / characterise.fitted_frequency(fit, 5) ** 2 + change[0])
        self.assertAlmostEqual(table[5]["freq_hz"][0] / expected, 1.0, places=9)

    def test_vint_points_hold_the_window_vmid_and_the_halfway_points(self):
        levels = characterise.Levels(1.2, vcm=0.6, vvar=0.84, vmid=0.6, vlo=0.35, vhi=0.86)
        self.assertEqual(characterise.vint_points(levels), [0.35, 0.475, 0.6, 0.725, 0.85, 0.86])
        outside = characterise.Levels(1.2, vcm=0.6, vvar=0.84, vmid=0.9, vlo=0.35, vhi=0.85)
        with self.assertRaises(MeasureError):
            characterise.vint_points(outside)


class Curves(unittest.TestCase):
    VINT = [0.35, 0.6, 0.85]
    FREQ = [4.95e9, 5.0e9, 5.03e9]

    def test_slope_over_the_window(self):
        self.assertAlmostEqual(characterise.slope(self.VINT, self.FREQ, 0.35, 0.85) / 160e6, 1.0, places=9)
        self.assertAlmostEqual(characterise.slope(self.VINT, self.FREQ, 0.35, 0.6) / 200e6, 1.0, places=9)

    def test_slope_outside_the_curve_fails(self):
        with self.assertRaises(MeasureError):
            characterise.slope(self.VINT, self.FREQ, 0.3, 0.85)
        with self.assertRaises(MeasureError):
            characterise.slope(list(reversed(self.VINT)), self.FREQ, 0.35, 0.85)

    def test_lock_point_on_each_segment(self):
        self.assertAlmostEqual(characterise.lock_point(self.VINT, self.FREQ, 5.0e9), 0.6, places=9)
        self.assertAlmostEqual(characterise.lock_point(self.VINT, self.FREQ, 4.975e9), 0.475, places=9)
        self.assertAlmostEqual(characterise.lock_point(self.VINT, self.FREQ, 5.015e9), 0.725, places=9)

    def test_lock_point_out_of_reach_or_falling_fails(self):
        with self.assertRaises(MeasureError):
            characterise.lock_point(self.VINT, self.FREQ, 5.2e9)
        with self.assertRaises(MeasureError):
            characterise.lock_point(self.VINT, list(reversed(self.FREQ)), 5.0e9)


class Charges(unittest.TestCase):
    def test_step_charge_of_a_constant_current_with_ripple(self):
        time = np.linspace(0, 20e-9, 200001)
        period = 0.2e-9
        current = np.where(time > 5e-9, 10e-6, 0.0) + 50e-6 * np.sin(2 * np.pi * time / period)
        charge = characterise.step_charge(time, current, 5e-9, 15e-9, period)
        self.assertAlmostEqual(charge / (10e-6 * 10e-9), 1.0, delta=0.02)

    def test_window_charge_and_its_limits(self):
        time = np.linspace(0, 10e-9, 1001)
        current = np.where((time > 2e-9) & (time < 3e-9), 100e-6, 0.0)
        self.assertAlmostEqual(characterise.window_charge(time, current, 0, 5e-9) / 100e-15, 1.0, delta=0.02)
        with self.assertRaises(MeasureError):
            characterise.window_charge(time, current, 5e-9, 11e-9)

    def test_overlap_of_two_pulses(self):
        time = np.linspace(0, 5e-9, 50001)
        up = np.where((time > 1.0e-9) & (time < 1.45e-9), 1.2, 0.0)
        dn = np.where((time > 1.03e-9) & (time < 1.45e-9), 1.2, 0.0)
        self.assertAlmostEqual(characterise.overlap(time, up, dn, 0.6, 0, 5e-9) / 0.42e-9, 1.0, delta=0.001)
        self.assertAlmostEqual(characterise.overlap(time, dn, up, 0.6, 0, 5e-9) / 0.42e-9, 1.0, delta=0.001)


class Lines(unittest.TestCase):
    ERRORS = [2e-12, 12e-12]
    PROPORTIONAL = [-0.2e-15 + 180e-6 * (error - 5e-12) for error in ERRORS]
    INTEGRAL = [450e-6 * (error - 5e-12) for error in ERRORS]

    def test_known_null_charge_and_gains_in_both_orders(self):
        for order in (slice(None), slice(None, None, -1)):
            found = characterise.charge_lines(np.array(self.ERRORS)[order], np.array(self.PROPORTIONAL)[order],
                                              np.array(self.INTEGRAL)[order])
            with self.subTest(order=order):
                for value, expected in zip(found, (5e-12, -0.2e-15, 180e-6, 450e-6)):
                    self.assertAlmostEqual(value / expected, 1.0, places=9)

    def test_gains_of_three_points_on_a_line(self):
        errors = [-5e-12, 2e-12, 10e-12]
        _, _, ip_gain, ii_gain = characterise.charge_lines(
            errors, [1e-16 + 140e-6 * error for error in errors], [-2e-16 + 350e-6 * error for error in errors])
        self.assertAlmostEqual(ip_gain / 140e-6, 1.0, places=9)
        self.assertAlmostEqual(ii_gain / 350e-6, 1.0, places=9)

    def test_a_lagging_null(self):
        null, _, _, _ = characterise.charge_lines([-10e-12, 0.0], [-1e-15, 1e-15], [-2e-15, 2e-15])
        self.assertAlmostEqual(null / -5e-12, 1.0, places=9)

    def test_a_falling_slope_fails_in_either_pump(self):
        rising, falling = [-2e-15, 2e-15], [2e-15, -2e-15]
        for proportional, integral in ((rising, falling), (falling, rising), ([1e-15, 1e-15], rising)):
            with self.subTest(proportional=proportional, integral=integral), self.assertRaises(MeasureError):
                characterise.charge_lines([0.0, 10e-12], proportional, integral)

    def test_missing_and_garbled_points_fail(self):
        cases = [([5e-12, 5e-12], [0.0, 1e-15], [0.0, 1e-15]),
                 ([0.0], [0.0], [0.0]),
                 ([0.0, 10e-12], [0.0], [0.0, 1e-15]),
                 ([0.0, 10e-12], [0.0, 1e-15], [0.0, 1e-15, 2e-15]),
                 ([0.0, float("nan")], [0.0, 1e-15], [0.0, 1e-15]),
                 ([0.0, 10e-12], [0.0, float("nan")], [0.0, 1e-15]),
                 ([0.0, 10e-12], [0.0, 1e-15], [float("inf"), 1e-15])]
        for errors, proportional, integral in cases:
            with self.subTest(errors=errors, proportional=proportional, integral=integral):
                with self.assertRaises(MeasureError):
                    characterise.charge_lines(errors, proportional, integral)


class CycleCharges(unittest.TestCase):
    VDD = 1.2

    def clocks(self, offsets):
        """ref and fb as ramps of 20 ps through the schedule's edges, fb offset by one value a cycle, UP and
        DN overlapping by 370 ps less 10 ps a cycle, and steady currents into vprop and vint."""
        ref_edges, fb_edges, rises = characterise.pulse_schedule(offsets)
        time = np.arange(0.0, rises[-1] + characterise.REF_PERIOD, 1e-12)

        def wave(edges):
            level = np.full_like(time, self.VDD)
            for edge, high in edges:
                ramp = np.clip((time - edge + 10e-12) / 20e-12, 0.0, 1.0)
                level = np.where(time >= edge - 10e-12, self.VDD * (ramp if high else 1 - ramp), level)
            return level
        up, dn = np.zeros_like(time), np.zeros_like(time)
        for index, rise in enumerate(rises):
            up = np.where((time > rise) & (time < rise + 400e-12), self.VDD, up)
            dn = np.where((time > rise + (30 + 10 * index) * 1e-12) & (time < rise + 400e-12), self.VDD, dn)
        return time, {"v(ref)": wave(ref_edges), "v(fb)": wave(fb_edges), "v(up)": up, "v(dn)": dn,
                      "i(vprop_meter)": np.full_like(time, 2e-6), "i(vint_meter)": np.full_like(time, -1e-6)}, rises

    def test_known_errors_and_charges_in_either_order(self):
        offsets = [-7e-12, 12e-12, 0.0]
        time, wave, rises = self.clocks(offsets)
        for order in ([0, 1, 2], [2, 1, 0]):
            rows = characterise.cycle_charges(time, wave, self.VDD, rises, order)
            for row, index in zip(rows, order):
                with self.subTest(order=order, index=index):
                    self.assertAlmostEqual(row[0] * 1e12, offsets[index] * 1e12, delta=0.01)
                    self.assertAlmostEqual(row[1] / (2e-6 * characterise.REF_PERIOD), 1.0, places=3)
                    self.assertAlmostEqual(row[2] / (-1e-6 * characterise.REF_PERIOD), 1.0, places=3)
                    self.assertAlmostEqual(row[3] * 1e12, 370.0 - 10 * index, delta=2.0)

    def test_a_cycle_without_one_fb_edge_or_outside_the_schedule_fails(self):
        time, wave, rises = self.clocks([0.0, 0.0])
        stuck = dict(wave, **{"v(fb)": np.where(time > rises[1] - 1e-9, 0.0, wave["v(fb)"])})
        with self.assertRaises(MeasureError):
            characterise.cycle_charges(time, stuck, self.VDD, rises, range(2))
        with self.assertRaises(MeasureError):
            characterise.cycle_charges(time, wave, self.VDD, rises, [5])


class Uses(unittest.TestCase):
    def test_each_use_of_the_model_is_measured(self):
        from nitka import model
        self.assertEqual(set(characterise.USES), set(model.USES))
        self.assertIn("noise", characterise.USES["model"])
        self.assertNotIn("noise", characterise.USES["plant"])
        self.assertNotIn("startup", characterise.USES["step"])

    def test_an_unknown_use_fails_before_any_run(self):
        with self.assertRaises(MeasureError):
            characterise.measure("/nonexistent", "tt", 1.2, 27.0, "relock")


class StartUp(unittest.TestCase):
    def run_case(self, grow):
        time = np.arange(0, 40e-9, 4e-12)
        enable = np.where(time > 1e-9, 1.2, 0.0)
        amplitude = np.where(time > 3e-9, 1 - np.exp(-(time - 3e-9) / grow), 0.0)
        return time, amplitude * np.sin(2 * np.pi * 5e9 * time), enable

    def test_ninety_percent_of_the_final_swing(self):
        for grow in (2e-9, 4e-9):
            time, tank, enable = self.run_case(grow)
            expected = 2e-9 + grow * math.log(10)
            with self.subTest(grow=grow):
                self.assertAlmostEqual(characterise.startup_time(time, tank, enable, 0.6), expected, delta=0.25e-9)

    def test_an_oscillator_still_growing_fails(self):
        time, _, enable = self.run_case(2e-9)
        tank = 1e-4 * np.exp(time / 4e-9) * np.sin(2 * np.pi * 5e9 * time)
        with self.assertRaises(MeasureError):
            characterise.startup_time(time, tank, enable, 0.6)

    def test_no_enable_fails(self):
        time, tank, _ = self.run_case(2e-9)
        with self.assertRaises(MeasureError):
            characterise.startup_time(time, tank, np.zeros_like(time), 0.6)


class Divider(unittest.TestCase):
    def waves(self, latency, delay, phase=0.4):
        f_vco = 5e9
        time = np.arange(0, 10e-9, 1e-12)
        release = characterise.RELEASE_REF
        ref = 1.2 * ((time > release) & (time < release + 2.5e-9))
        first_clock = release + phase / f_vco
        clock = 0.6 + 0.6 * np.sin(2 * np.pi * f_vco * (time - first_clock))
        fb_edge = first_clock + 25 / f_vco + latency
        fb = 1.2 * ((time > fb_edge) & (time < fb_edge + 2e-9))
        fb100 = 1.2 * (time > fb_edge + delay)
        return time, {"v(ref)": ref, "v(ckd)": clock, "v(fb)": fb, "v(fb100)": fb100}

    def test_latency_and_delay_known_answers(self):
        for latency, delay in ((130e-12, 200e-12), (200e-12, 130e-12)):
            time, wave = self.waves(latency, delay)
            found = characterise.release_timing(time, wave, 1.2, 25, 5e9)
            with self.subTest(latency=latency):
                self.assertAlmostEqual(found[0], latency, delta=2e-12)
                self.assertAlmostEqual(found[1], delay, delta=2e-12)

    def test_fb_before_the_count_fails(self):
        time, wave = self.waves(-150e-12, 200e-12)
        with self.assertRaises(MeasureError):
            characterise.release_timing(time, wave, 1.2, 25, 5e9)

    def test_no_fb100_fails(self):
        time, wave = self.waves(130e-12, 200e-12)
        wave["v(fb100)"] = np.zeros_like(time)
        with self.assertRaises(MeasureError):
            characterise.release_timing(time, wave, 1.2, 25, 5e9)

    def test_ratio_bits(self):
        self.assertEqual(characterise.ratio_bits(25), [1, 0, 0, 1])
        self.assertEqual(characterise.ratio_bits(26), [0, 1, 0, 1])
        with self.assertRaises(MeasureError):
            characterise.ratio_bits(32)


class Wires(unittest.TestCase):
    def test_vprop_wire_of_the_analog_top(self):
        self.assertEqual(characterise.top_wires("vprop", "wire"), "Xw_vprop_wire wire 0 cparasitic c=20f")

    def test_a_net_without_a_wire_fails(self):
        with self.assertRaises(MeasureError):
            characterise.top_wires("no_such_net", "x")


if __name__ == "__main__":
    unittest.main()
