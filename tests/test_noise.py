"""Known answers of the oscillator noise estimate"""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from nitka import noise
from nitka.noise import NoiseError

CASES = Path(__file__).resolve().parent / "cases"
GRID = np.arange(64) * 2 * np.pi / 64


def flat(level):
    return lambda f: np.full(np.shape(f), level, dtype=float)


class Sensitivity(unittest.TestCase):
    def test_sine_has_rms_of_one_over_root_two_and_no_mean(self):
        self.assertAlmostEqual(noise.gamma_rms(np.sin(GRID)), 1 / math.sqrt(2), places=12)
        self.assertAlmostEqual(noise.gamma_dc(np.sin(GRID)), 0.0, places=12)
        self.assertAlmostEqual(noise.gamma_dc(0.3 + np.sin(GRID)), 0.3, places=12)

    def test_fit_recovers_a_cycle_from_uneven_kicks(self):
        phases = np.sort(np.random.default_rng(1).uniform(0, 2 * np.pi, 16))
        shape = lambda x: 0.2 - np.sin(x) + 0.3 * np.cos(2 * x)  # noqa: E731
        np.testing.assert_allclose(noise.on_grid(phases, shape(phases)), shape(GRID), atol=1e-9)

    def test_even_fit_folds_the_cycle(self):
        phases = np.array([0.2, 0.55, 0.95, 1.35, 1.7, 2.1, 2.5, 2.9]) + np.pi * (np.arange(8) % 2)
        shape = lambda x: -0.5 + np.cos(2 * x) - 0.2 * np.sin(4 * x)  # noqa: E731
        np.testing.assert_allclose(noise.on_grid(phases, shape(phases), even=True), shape(GRID), atol=1e-9)
        # a fundamental cannot pass an even fit
        fitted = noise.on_grid(phases, np.cos(phases), even=True)
        self.assertLess(abs(float(np.mean(fitted * np.cos(GRID)))), 0.05)

    def test_kicks_that_fold_together_do_not_raise_the_order(self):
        # 8 kicks at 4 phases of the half cycle, each pair a half cycle and 0.02 rad apart, with a scatter
        # of 0.05 on a Gamma of rms 0.617: a fit to harmonic 4 or 6 gives an rms of 1.08
        shape = lambda x: -0.6 + 0.2 * np.cos(2 * x) - 0.05 * np.sin(2 * x)  # noqa: E731
        folded = (np.arange(4) + 0.5) * np.pi / 4
        phases = np.concatenate([folded, folded + np.pi + 0.02])
        scatter = 0.05 * np.array([1, -1, 1, -1, -1, 1, -1, 1])
        self.assertEqual(noise.fit_order(phases, even=True), (2, 4))
        fitted = noise.on_grid(phases, shape(phases) + scatter, even=True)
        self.assertAlmostEqual(noise.gamma_rms(fitted) / noise.gamma_rms(shape(GRID)), 1, delta=0.03)
        with self.assertRaises(NoiseError):
            noise.on_grid(phases, shape(phases), order=6, even=True)

    def test_distinct_phases(self):
        spread = (np.arange(8) + 0.5) * np.pi / 8 + np.pi * (np.arange(8) % 2)
        self.assertEqual(noise.distinct_phases(spread, even=True), 8)
        self.assertEqual(noise.distinct_phases(spread), 8)
        paired = (np.arange(8) + 0.5) * np.pi / 4
        self.assertEqual(noise.distinct_phases(paired, even=True), 4)
        self.assertEqual(noise.distinct_phases(paired), 8)
        self.assertEqual(noise.fit_order(paired), (3, 8))
        with self.assertRaises(NoiseError):
            noise.fit_order([0.1, 0.1 + np.pi, 1.0, 1.0 + np.pi], even=True)

    def test_fit_refuses_too_few_or_repeated_kicks(self):
        with self.assertRaises(NoiseError):
            noise.on_grid([0.1, 0.2], [1.0, 2.0])
        with self.assertRaises(NoiseError):
            noise.on_grid([0.1, 0.1, 2.0, 3.0], [1.0, 1.0, 0.0, 0.5])
        with self.assertRaises(NoiseError):
            noise.on_grid([0.1, 1.0, 2.0, 3.0], [1.0, np.nan, 0.0, 0.5])


class PhaseNoise(unittest.TestCase):
    def test_white_current_into_a_known_charge(self):
        # Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2) with Gamma = sin, q_max = 1 pC, 1e-22 A^2/Hz, 1 MHz
        rate = noise.stationary(np.sin(GRID) / 1e-12, flat(1e-22), 5e9, [1e6])
        self.assertAlmostEqual(float(noise.dbc(rate, [1e6])[0]), -121.984, places=2)

    def test_white_falls_20_db_a_decade(self):
        offsets = [1e5, 1e6]
        values = noise.dbc(noise.stationary(np.sin(GRID) / 1e-12, flat(1e-22), 5e9, offsets), offsets)
        self.assertAlmostEqual(values[0] - values[1], 20.0, places=9)

    def test_flicker_enters_through_the_mean_and_falls_30_db_a_decade(self):
        # Gamma_dc = 0.2, K = 1e-16 A^2: (0.04 K / f + 0.5 K / f0) / (2 q^2 (2 pi f)^2)
        sensitivity = (0.2 + np.sin(GRID)) / 1e-12
        offsets = np.array([1e5, 1e6])
        rate = noise.stationary(sensitivity, lambda f: 1e-16 / np.asarray(f, dtype=float), 5e9, offsets)
        expected = 10 * np.log10((0.04 * 1e-16 / offsets + 0.5 * 1e-16 / 5e9)
                                 / (2 * 1e-24 * (2 * np.pi * offsets) ** 2))
        np.testing.assert_allclose(noise.dbc(rate, offsets), expected, atol=0.01)

    def test_each_harmonic_takes_the_density_at_its_own_band(self):
        # mean 0.1, fundamental 1: 0.01 S(offset) + 0.5 S(f0)
        sensitivity = 0.1 + np.cos(GRID)
        density = lambda f: np.where(np.asarray(f) < 1e9, 4.0, 1.0)  # noqa: E731
        self.assertAlmostEqual(float(noise.stationary(sensitivity, density, 5e9, [1e6])[0]), 0.54, places=12)
        density = lambda f: np.where(np.asarray(f) < 1e9, 1.0, 4.0)  # noqa: E731
        self.assertAlmostEqual(float(noise.stationary(sensitivity, density, 5e9, [1e6])[0]), 2.01, places=12)

    def test_steady_device_matches_the_stationary_form(self):
        sensitivity = 0.1 + np.sin(GRID)
        white = np.full(64, 3e-22)
        cyclo = noise.cyclostationary(sensitivity, white, np.zeros((1, 64)))
        self.assertAlmostEqual(float(cyclo[0] / noise.stationary(sensitivity, flat(3e-22), 5e9, [1e6])[0]), 1.0,
                               places=12)

    def test_device_noise_that_follows_the_sensitivity(self):
        # white W (1 + cos)^2 under cos: W mean(cos^2 (1 + cos)^2) = 7 W / 8
        # flicker K (1 + cos)^2 under cos: K mean(cos (1 + cos))^2 = K / 4
        sensitivity = np.cos(GRID)
        modulation = (1 + np.cos(GRID)) ** 2
        self.assertAlmostEqual(float(noise.cyclostationary(sensitivity, modulation, np.zeros((1, 64)))[0]),
                               7 / 8, places=12)
        self.assertAlmostEqual(float(noise.cyclostationary(sensitivity, np.zeros(64), modulation[None, :])[0]),
                               1 / 4, places=12)
        # noise out of phase with the sensitivity: W mean(cos^2 (1 - cos)^2) is also 7 W / 8, flicker too
        shifted = (1 - np.cos(GRID)) ** 2
        self.assertAlmostEqual(float(noise.cyclostationary(sensitivity, np.zeros(64), shifted[None, :])[0]),
                               1 / 4, places=12)
        # but noise only where the sensitivity is small gives less
        quiet = np.sin(GRID) ** 2
        self.assertAlmostEqual(float(noise.cyclostationary(sensitivity, quiet, np.zeros((1, 64)))[0]),
                               1 / 8, places=12)

    def test_frequency_noise(self):
        self.assertAlmostEqual(float(noise.fm_dbc([2e4], [1e6])[0]), -80.0, places=9)

    def test_parts_add_as_powers(self):
        self.assertAlmostEqual(float(noise.power_sum([np.array([-100.0]), np.array([-100.0])])[0]),
                               -100 + 10 * math.log10(2), places=9)

    def test_bad_densities_fail(self):
        with self.assertRaises(NoiseError):
            noise.dbc([0.0], [1e6])
        with self.assertRaises(NoiseError):
            noise.stationary(np.sin(GRID), flat(-1e-22), 5e9, [1e6])
        with self.assertRaises(NoiseError):
            noise.stationary(np.sin(GRID), flat(np.nan), 5e9, [1e6])
        with self.assertRaises(NoiseError):
            noise.cyclostationary(np.sin(GRID), np.ones(32), np.zeros((1, 64)))


class Kicks(unittest.TestCase):
    f0 = 5e9

    def tank(self, time, shift=None):
        phase = 2 * np.pi * self.f0 * time
        if shift is not None:
            phase = phase + np.where(time > shift[0], shift[1], 0.0)
        return np.sin(phase)

    def test_phase_within_the_cycle(self):
        rises = np.arange(10) / self.f0
        phases = noise.kick_phases(rises, np.array([2, 2.25, 3.5]) / self.f0)
        np.testing.assert_allclose(phases, [0, np.pi / 2, np.pi], atol=1e-9)

    def test_kick_outside_the_reference_fails(self):
        with self.assertRaises(NoiseError):
            noise.kick_phases(np.arange(10) / self.f0, np.array([12.0]) / self.f0)

    def test_a_lead_is_positive_and_a_lag_negative(self):
        time = np.arange(0, 40 / self.f0, 1 / self.f0 / 200)
        kicks = np.array([10.3, 25.3]) / self.f0
        reference = (time, self.tank(time))
        for sign in (1, -1):
            phase = np.where(time > kicks[0], sign * 0.01, 0.0) + np.where(time > kicks[1], sign * 0.02, 0.0)
            kicked = (time, np.sin(2 * np.pi * self.f0 * time + phase))
            shifts, _, residual = noise.phase_shifts(reference, kicked, kicks, 1 / self.f0)
            np.testing.assert_allclose(shifts, [sign * 0.01, sign * 0.02], atol=1e-5)
            self.assertLess(residual, 1e-5)

    def test_steps_are_read_at_their_end_when_the_kicks_overlap(self):
        # each kick moves the phase at once by half its step and the rest with a 0.7 ns decay,
        # and the next kick comes 1 ns later
        time = np.arange(0, 60 / self.f0, 1 / self.f0 / 100)
        kicks = (10.3 + 5 * np.arange(8)) / self.f0
        steps = 0.01 * np.array([1, -2, 3, 1, -1, 2, 0.5, -3])
        after = time[:, None] - kicks[None, :]
        phase = np.sum(np.where(after > 0, steps * (1 - 0.5 * np.exp(-np.maximum(after, 0) / 0.7e-9)), 0), axis=1)
        reference = (time, self.tank(time))
        kicked = (time, np.sin(2 * np.pi * self.f0 * time + phase))
        shifts, settle, _ = noise.phase_shifts(reference, kicked, kicks, 1 / self.f0)
        np.testing.assert_allclose(shifts, steps, atol=0.03 * 0.01)
        self.assertAlmostEqual(settle / 0.7e-9, 1, delta=0.05)

    def test_a_missing_crossing_fails(self):
        time = np.arange(0, 40 / self.f0, 1 / self.f0 / 200)
        kicked = self.tank(time)
        kicked[time > 30 / self.f0] = 0.5
        with self.assertRaises(NoiseError):
            noise.phase_shifts((time, self.tank(time)), (time, kicked), np.array([10.3]) / self.f0, 1 / self.f0)

    def test_schedule_takes_the_nodes_in_turn(self):
        schedule = noise.kick_schedule(self.f0, {"outp": 4, "tail": 2}, spacing=5, settle=1e-9)
        self.assertEqual([node for _, node in schedule], ["outp", "tail", "outp", "tail", "outp", "outp"])
        times = np.array([time for time, _ in schedule])
        self.assertTrue(np.all(np.diff(times) > 4 / self.f0))
        phases = noise.kick_phases(1e-9 + np.arange(40) / self.f0, times[[0, 2, 4, 5]])
        np.testing.assert_allclose(phases, 2 * np.pi * (np.arange(4) + 0.5) / 4, atol=1e-6)

    def test_even_kicks_take_the_halves_in_turn_and_fold_apart(self):
        schedule = noise.kick_schedule(self.f0, {"outp": 2, "tail": 4}, spacing=5, settle=1e-9)
        times = np.array([time for time, node in schedule if node == "tail"])
        phases = noise.kick_phases(1e-9 + np.arange(40) / self.f0, times)
        np.testing.assert_allclose(phases / (2 * np.pi), [1 / 16, 3 / 16 + 0.5, 5 / 16, 7 / 16 + 0.5], atol=1e-6)
        self.assertEqual(noise.distinct_phases(phases, even=True), 4)

    def test_reference_kicks_carry_no_charge(self):
        schedule = [(1e-9, "outp"), (2e-9, "outp")]
        self.assertIn("PWL(0 0 9.975000e-10 0 9.985000e-10 5.000000e-03", noise.kick_sources(schedule))
        self.assertNotIn("e-03", noise.kick_sources(schedule, 0.0))


class Spectra(unittest.TestCase):
    def test_devices_from_a_raw_file(self):
        frequency, spectra, flicker = noise.device_spectra(CASES / "noise_devices.raw")
        np.testing.assert_allclose(frequency, [1e3, 1e9])
        self.assertEqual(sorted(spectra), ["n.xbias.xcore_rs.nr1", "n.xosc.xcore.xmtail.nsg13_lv_pmos"])
        np.testing.assert_allclose(spectra["n.xosc.xcore.xmtail.nsg13_lv_pmos"], [9e-20, 3.6e-21])
        np.testing.assert_allclose(flicker["n.xosc.xcore.xmtail.nsg13_lv_pmos"], [8.41e-20, 0])
        np.testing.assert_allclose(flicker["n.xbias.xcore_rs.nr1"], [1.521e-19, 0])
        self.assertEqual(noise.grouped(spectra).keys(), {"tail mirror", "bias"})

    def test_sources_by_instance(self):
        self.assertEqual(noise.source_of("n.xosc.xcore.xmtail.nsg13_lv_pmos"), "tail mirror")
        self.assertEqual(noise.source_of("n.xosc.xcore.xmpair_n.nsg13_lv_pmos"), "pair")
        self.assertEqual(noise.source_of("r.xosc.xtank_p.rsuba"), "tank coils")
        self.assertEqual(noise.source_of("r.xosc.xfilter.xser.r1"), "filter coil")
        self.assertEqual(noise.source_of("n.xbias.xivco_ref.nsg13_lv_pmos"), "bias")
        self.assertEqual(noise.source_of("n.xosc.xcore.xrvi_p.nr1"), "varactors")
        self.assertEqual(noise.source_of("r.xosc.xcore.xrgate.nr1"), "tail mirror")
        self.assertEqual(noise.source_of("n.xosc.xcore.xmbypass.nsg13_lv_nmos"), "tail mirror")
        self.assertEqual(noise.source_of("n.xosc.xcore.xmswitch.nsg13_lv_pmos"), "tail mirror")
        self.assertEqual(noise.source_of("n.xosc.xcore.xmsw3.nsg13_lv_nmos"), "band switches")
        self.assertEqual(noise.source_of("n.xen.xn0.nsg13_lv_nmos"), "other")

    def broken(self, edit):
        text = edit((CASES / "noise_devices.raw").read_text())
        folder = tempfile.mkdtemp()
        path = Path(folder) / "broken.raw"
        path.write_text(text)
        return path

    def test_missing_file_fails(self):
        with self.assertRaises(NoiseError):
            noise.device_spectra(CASES / "no_such.raw")

    def test_garbled_files_fail(self):
        for edit in (lambda text: text.replace("\t3.0e-10\n", "\t3.0e-1x\n"),
                     lambda text: text.replace("\t3.0e-10\n", ""),
                     lambda text: text.replace("No. Variables: 7", "No. Variables: 8"),
                     lambda text: text.replace("Values:\n", "")):
            with self.assertRaises(NoiseError):
                noise.device_spectra(self.broken(edit))

    def test_devices_that_miss_the_total_fail(self):
        with self.assertRaises(NoiseError):
            noise.device_spectra(self.broken(lambda text: text.replace("\t5.0e-10\n", "\t6.0e-10\n")))


class Imports(unittest.TestCase):
    def test_noise_builds_its_decks_without_characterise(self):
        print("noise imports the oscillator deck alone")
        check = "import sys; import nitka.noise; sys.exit('nitka.characterise' in sys.modules)"
        run = subprocess.run([sys.executable, "-c", check], cwd=Path(__file__).resolve().parents[1])
        self.assertEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
