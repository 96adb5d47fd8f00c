"""Known answers of the loop model"""

import copy
import importlib.util
import json
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from nitka import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
FREF = 200e6


def parameters(kvp=150e6, kvi=160e6, ip=100e-6, ii=0.45e-3, rp=30e3, cp=0.265e-12, ci=50e-12, leak=20e-12,
               null=0.0, ip_null=0.0):
    """A set with straight bands 30 MHz apart and pumps whose code 7 delivers ip and ii."""
    bands = []
    for code in range(model.BANDS):
        vint = [0.1, 0.35, 0.6, 0.85, 1.1]
        start = 5.56e9 - code * 30e6
        bands.append({"code": code, "vint_v": vint, "freq_hz": [start + kvi * (v - 0.35) for v in vint]})
    scale = [0.6 + 0.06 * code for code in range(model.CODES)]
    return model.check_params({
        "corner": "tt", "vdd_v": 1.2, "temp_c": 27.0, "fref_hz": FREF, "vcm_v": 0.6, "vmid_v": 0.6,
        "vlo_v": 0.35, "vhi_v": 0.85, "bands": bands, "kvp_hz_per_v": {"0": kvp},
        "ip_up_a": [1.2 * ip * s for s in scale], "ip_dn_a": [1.2 * ip * s for s in scale],
        "ii_up_a": [1.1 * ii * s for s in scale], "ii_dn_a": [1.1 * ii * s for s in scale],
        "ip_gain_a": ip, "ii_gain_a": ii,
        "rp_ohm": rp, "cp_f": cp, "ci_f": ci, "on_time_s": 0.42e-9, "hold_leak_a": leak,
        "osc_startup_s": 15e-9, "release_latency_s": 200e-12, "div2_delay_s": 100e-12,
        "pump_null_s": null, "ip_null_a": ip_null,
        "noise": {"pfd_jitter_s": 0.3e-12, "cpp_current_a2_per_hz": 1e-23, "cpi_current_a2_per_hz": 1e-22,
                  "vco": {"carrier_hz": 5.2e9, "offset_hz": [1e3, 1e9],
                          "parts": {"tank": [-60.0, -180.0]}}}})


def type_two(kp, ki):
    """-3 dB frequency (Hz) and peaking (dB) of H(s) = (kp s + ki) / (s^2 + kp s + ki), in closed form."""
    wn = math.sqrt(ki)
    zeta = kp / (2 * wn)
    a = 1 + 2 * zeta ** 2
    bandwidth = wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    return bandwidth, 10 * math.log10(peak)


def lock_band(params, n):
    return min(range(model.BANDS), key=lambda band: abs(model.band_frequency(params, band, 0.6) - n * FREF))


class LinearLoop(unittest.TestCase):
    def slow_loop(self, ip):
        # Cp so small that vprop settles within a cycle, and a loop 400 times slower than fref, so that
        # the sampled loop follows the continuous one
        return parameters(kvp=150e6, ip=ip, ii=2e-6, cp=1e-17, ci=50e-12)

    def closed_form(self, params, n, band, icp):
        ip, ii = model.pump_gains(params, icp)
        # an oscillator cycle moves fb by 1/(n fref), so with Kv in Hz/V the gains need no 2 pi
        kp = model.kvp(params, band) * params["rp_ohm"] * ip / n
        ki = model.kvi(params, band, model.lock_vint(params, band, n)) * ii / (params["ci_f"] * n)
        return type_two(kp, ki)

    def test_bandwidth_and_peaking_match_the_type_two_loop(self):
        params = self.slow_loop(ip=2.5e-6)
        band = lock_band(params, 25)
        bandwidth, peaking = model.bandwidth(params, 25, band, model.NOMINAL_ICP)
        expected_bandwidth, expected_peaking = self.closed_form(params, 25, band, model.NOMINAL_ICP)
        print(f"type II: {bandwidth / 1e3:.2f} kHz, {peaking:.3f} dB against {expected_bandwidth / 1e3:.2f} kHz, "
              f"{expected_peaking:.3f} dB")
        self.assertAlmostEqual(bandwidth / expected_bandwidth, 1.0, delta=0.01)
        self.assertAlmostEqual(peaking, expected_peaking, delta=0.03)

    def test_a_doubled_pump_gain_is_caught(self):
        params = self.slow_loop(ip=2.5e-6)
        band = lock_band(params, 25)
        expected_bandwidth, expected_peaking = self.closed_form(params, 25, band, model.NOMINAL_ICP)
        params["ip_gain_a"] *= 2
        bandwidth, peaking = model.bandwidth(params, 25, band, model.NOMINAL_ICP)
        self.assertGreater(bandwidth / expected_bandwidth, 1.3)
        self.assertGreater(abs(peaking - expected_peaking), 0.3)

    def test_halved_kvp_narrows_the_loop(self):
        params = parameters()
        band = lock_band(params, 25)
        wide, _ = model.bandwidth(params, 25, band, model.NOMINAL_ICP)
        params["kvp_hz_per_v"] = {"0": 75e6}
        narrow, _ = model.bandwidth(params, 25, band, model.NOMINAL_ICP)
        self.assertLess(narrow / wide, 0.75)

    def test_design_point_of_the_plan(self):
        # fz 0.5 MHz, fc 3 MHz, fp 20 MHz give about 4 MHz and 1 dB
        params = parameters()
        band = lock_band(params, 25)
        bandwidth, peaking = model.bandwidth(params, 25, band, model.NOMINAL_ICP)
        self.assertTrue(3.5e6 < bandwidth < 4.5e6, bandwidth)
        self.assertTrue(0.7 < peaking < 1.4, peaking)

    def test_pump_gain_follows_the_code(self):
        params = parameters()
        low, _ = model.pump_gains(params, 0)
        high, _ = model.pump_gains(params, 15)
        self.assertAlmostEqual(high / low, 1.5 / 0.6, places=9)
        self.assertAlmostEqual(model.pump_gains(params, model.NOMINAL_ICP)[0], 100e-6, places=12)
        with self.assertRaises(model.ModelError):
            model.pump_gains(params, 16)


class Plant(unittest.TestCase):
    def test_filter_nodes_follow_their_analytic_step(self):
        params = parameters(ip=10e-6, cp=0.3e-12, leak=10e-12)
        plant = model.Plant(params)
        plant.latched = model.locked_controls(25, 19, model.NOMINAL_ICP)
        plant.pfd_enabled, plant.up = True, True
        tau = params["rp_ohm"] * params["cp_f"]
        ip, ii = model.pump_gains(params, model.NOMINAL_ICP)
        plant._advance(7e-9)
        self.assertAlmostEqual(plant.prop / (ip * params["rp_ohm"] * (1 - math.exp(-7e-9 / tau))), 1.0, places=9)
        expected = params["vmid_v"] + (ii + params["hold_leak_a"]) * 7e-9 / params["ci_f"]
        self.assertAlmostEqual(plant.vint, expected, places=12)

    def test_phase_over_a_segment_is_the_integral_of_frequency(self):
        params = parameters(cp=0.3e-12)
        plant = model.Plant(params)
        plant.latched = model.locked_controls(25, 19, model.NOMINAL_ICP)
        plant.pfd_enabled, plant.dn = True, True
        plant.prop = 0.02
        segment = plant._segment()
        cycles, _ = plant._phase(segment, 4e-9)
        time = np.linspace(0, 4e-9, 40001)
        freq = [plant._phase(segment, t)[1] for t in time]
        self.assertAlmostEqual(cycles / np.trapezoid(freq, time), 1.0, places=9)

    def test_step_response_starts_at_the_step_and_settles(self):
        params = parameters()
        band = lock_band(params, 25)
        errors = model.step_response(params, 25, band, model.NOMINAL_ICP, step_s=60e-12, cycles=300)
        self.assertAlmostEqual(errors[0], 60e-12, delta=0.5e-12)
        self.assertLess(abs(errors[-1]), 0.5e-12)
        lagging = model.step_response(params, 25, band, model.NOMINAL_ICP, step_s=-60e-12, cycles=20)
        self.assertAlmostEqual(lagging[0], -60e-12, delta=0.5e-12)

    def test_the_loop_settles_on_the_pumps_null(self):
        for null in (4e-12, -3e-12):
            params = parameters(leak=0.0, null=null)
            band = lock_band(params, 25)
            errors = model.step_response(params, 25, band, model.NOMINAL_ICP, step_s=60e-12, cycles=400)
            print(f"null {null * 1e12:+.0f} ps: settled at {np.mean(errors[-20:]) * 1e12:+.3f} ps")
            with self.subTest(null=null):
                self.assertAlmostEqual(np.mean(errors[-20:]), null, delta=0.1e-12)

    def test_cpp_holds_vprop_off_vcm_at_the_null(self):
        params = parameters(leak=0.0, null=4e-12, ip_null=-0.3e-6)
        band = lock_band(params, 25)
        plant = model.Plant(params)
        plant.requested = plant.latched = model.locked_controls(25, band, model.NOMINAL_ICP)
        plant.vint = model.lock_vint(params, band, 25)
        plant.osc_start = -math.inf
        plant.pfd_enabled = plant.counting = True
        plant.run_cycles(600)
        errors = np.array([error for _, error in plant.edges[-20:]])
        print(f"vprop {plant.prop * 1e3:+.2f} mV from vcm at {np.mean(errors) * 1e12:+.3f} ps")
        self.assertAlmostEqual(np.mean(errors), 4e-12, delta=0.1e-12)
        # vprop just before a compared edge, once the cycle's charge has decayed through Rp
        self.assertAlmostEqual(plant.prop / (-0.3e-6 * params["rp_ohm"]), 1.0, delta=0.15)

    def test_relock_lands_within_the_window(self):
        params = parameters()
        band = lock_band(params, 26)
        result = model.relock(params, 26, band, model.NOMINAL_ICP, phases=3)
        print(f"relock {result['time_s'] * 1e6:.3f} us, first error {result['first_error_s'] * 1e12:.0f} ps")
        self.assertTrue(0.17e-6 < result["time_s"] < 1.5e-6, result)
        self.assertAlmostEqual(result["droop_v"], 20e-12 * 1e-3 / 50e-12, places=12)

    def test_relock_slows_with_a_weaker_integral_path(self):
        params = parameters()
        band = lock_band(params, 26)
        fast = model.relock(params, 26, band, model.NOMINAL_ICP, phases=3)["time_s"]
        params["ii_gain_a"] /= 4
        slow = model.relock(params, 26, band, model.NOMINAL_ICP, phases=3, cycles=2000)["time_s"]
        self.assertGreater(slow, fast)


    def test_a_loop_that_rings_past_the_run_is_not_settled(self):
        params = parameters(rp=3e3)
        band = lock_band(params, 26)
        with self.assertRaises(model.NotSettled):
            model.relock(params, 26, band, model.NOMINAL_ICP, phases=2, cycles=300)


class Noise(unittest.TestCase):
    def test_oscillator_noise_is_shaped_by_the_loop(self):
        params = parameters()
        band = lock_band(params, 26)
        freq = np.array([1e4, 100e6])
        parts = model.phase_noise(params, 26, band, model.NOMINAL_ICP, freq)
        free = model.vco_noise(params, 26, freq)["tank"] / 4
        oscillator = parts["oscillator tank"]
        self.assertLess(oscillator[0], free[0] / 100)
        self.assertAlmostEqual(oscillator[1] / free[1], 1.0, delta=0.1)

    def test_jitter_adds_in_power(self):
        params = parameters()
        band = lock_band(params, 26)
        result = model.jitter(params, 26, band, model.NOMINAL_ICP)
        total = math.sqrt(sum(value ** 2 for value in result["by_source"].values()))
        self.assertAlmostEqual(result["total_s"], total, places=18)
        params["noise"]["pfd_jitter_s"] *= 2
        louder = model.jitter(params, 26, band, model.NOMINAL_ICP)["by_source"]["pfd and divider"]
        self.assertAlmostEqual(louder / result["by_source"]["pfd and divider"], 2.0, places=6)


class BenchFigures(unittest.TestCase):
    def test_phase_noise_sums_the_parts_and_moves_to_the_carrier(self):
        params = parameters()
        params["noise"]["vco"] = {"carrier_hz": 2.6e9, "offset_hz": [1e4, 1e6, 1e8],
                                  "parts": {"tank": [-90.0, -120.0, -160.0], "mirror": [-80.0, -120.0, -170.0]}}
        expected = -120 + 10 * math.log10(2) + 20 * math.log10(2)
        self.assertAlmostEqual(bench.vco_phase_noise(params), expected, places=9)

    def test_phase_noise_outside_the_table_fails(self):
        params = parameters()
        params["noise"]["vco"]["offset_hz"] = [2e6, 1e9]
        with self.assertRaises(model.ModelError):
            bench.vco_phase_noise(params)

    def test_worst_of_each_figure_in_both_orders(self):
        coldstart = {25: {"vint_v": 0.58, "icp": 6, "band": 18, "coldstart_us": 150.0},
                     26: {"vint_v": 0.61, "icp": 7, "band": 11, "coldstart_us": 160.0}}
        found = {"bw_mhz": {25: 3.4, 26: 4.1}, "peaking_db": {25: 1.2, 26: 0.9},
                 "jitter_ps": {25: 0.3, 26: 0.5}, "relock_us": {25: 0.9, 26: 0.8}}
        for order in (1, -1):
            flipped = {key: dict(list(values.items())[::order]) for key, values in found.items()}
            printed = bench.summary(flipped, dict(list(coldstart.items())[::order]))
            with self.subTest(order=order):
                self.assertEqual((printed["bw_min_mhz"], printed["bw_max_mhz"]), (3.4, 4.1))
                self.assertEqual(printed["peaking_db"], 1.2)
                self.assertEqual(printed["jitter_ps"], 0.5)
                self.assertEqual(printed["relock_us"], 0.9)
                self.assertEqual(printed["coldstart_us"], 160.0)
                self.assertEqual(printed["vint_lock_26_v"], 0.61)

    def test_a_missing_n_fails(self):
        coldstart = {25: {"vint_v": 0.58, "icp": 6, "band": 18, "coldstart_us": 150.0}}
        found = {"bw_mhz": {25: 3.4}, "peaking_db": {25: 1.2}, "jitter_ps": {25: 0.3}, "relock_us": {25: 0.9}}
        with self.assertRaises(model.ModelError):
            bench.summary(found, coldstart)

    def test_the_relock_run_prints_no_jitter_and_needs_none(self):
        coldstart = {25: {"vint_v": 0.58, "icp": 6, "band": 18, "coldstart_us": 150.0},
                     26: {"vint_v": 0.61, "icp": 7, "band": 11, "coldstart_us": 160.0}}
        found = {"bw_mhz": {25: 3.4, 26: 4.1}, "peaking_db": {25: 1.2, 26: 0.9}, "relock_us": {25: 0.9, 26: 1.3}}
        printed = bench.summary(found, coldstart, noise=False)
        self.assertNotIn("jitter_ps", printed)
        self.assertEqual(printed["relock_us"], 1.3)
        with self.assertRaises(KeyError):
            bench.summary(found, coldstart)

    def test_figures_without_noise_read_no_noise(self):
        params = parameters()
        del params["noise"]
        band = lock_band(params, 25)
        found = bench.figures(params, {25: (band, 7), 26: (lock_band(params, 26), 7)}, relock_phases=3,
                              noise=False)
        self.assertEqual(set(found), {"bw_mhz", "peaking_db", "relock_us"})
        with self.assertRaises(KeyError):
            bench.figures(params, {25: (band, 7)}, relock_phases=3)


class RelockRun(unittest.TestCase):
    LIMITS = """[[spec]]
name = "bandwidth_low"
figure = "model.bw_min_mhz"
min = 3.0

[[spec]]
name = "relock"
figure = "model.relock_us"
max = 1.5
at = {{ temp = {temp} }}
"""

    def decide(self, folder, corner, temp, limits=None, text=None):
        with tempfile.TemporaryDirectory() as top:
            path = Path(top) / "limits.toml"
            path.write_text(self.LIMITS.format(temp=125) if text is None else text)
            return bench.relock_run(Path(top) / folder, corner, temp, path if limits is None else limits)

    def test_the_rows_own_folder_at_its_temperature(self):
        self.assertTrue(self.decide("tt_temp_125", "tt", 125.0))
        self.assertTrue(self.decide("slow_temp_125", "slow", 125.0))

    def test_the_corners_own_runs_are_whole(self):
        self.assertFalse(self.decide("tt", "tt", 27.0))
        self.assertFalse(self.decide("slow", "slow", 125.0))
        self.assertFalse(self.decide("fast", "fast", -40.0))

    def test_a_folder_or_temperature_that_differs_runs_the_whole_bench(self):
        self.assertFalse(self.decide("tt_temp_125", "tt", 27.0))
        self.assertFalse(self.decide("tt_temp_125", "slow", 125.0))
        self.assertFalse(self.decide("tt_temp_125_sample_3", "tt", 125.0))
        self.assertFalse(self.decide("tt_temp_-40", "tt", -40.0))

    def test_a_limits_file_in_doubt_runs_the_whole_bench(self):
        relock = self.LIMITS.format(temp=125).split("\n\n")[1]
        cases = {"missing": ("", Path("/nonexistent/limits.toml")),
                 "garbled": ("[[spec]\nfigure = ", None),
                 "no relock row": (self.LIMITS.format(temp=125).split("\n\n")[0], None),
                 "two temperatures": (self.LIMITS.format(temp="[-40, 125]"), None),
                 "text for a temperature": (self.LIMITS.format(temp='"hot"'), None),
                 "a supply too": (self.LIMITS.format(temp="125, vdd = 1.2"), None),
                 "relock twice": (self.LIMITS.format(temp=125) + "\n" + relock, None)}
        for name, (text, limits) in cases.items():
            with self.subTest(case=name):
                self.assertFalse(self.decide("tt_temp_125", "tt", 125.0, limits, text))

    def test_the_project_limits_name_the_relock_point(self):
        self.assertTrue(bench.relock_run(Path("tt_temp_125"), "tt", 125.0))
        self.assertFalse(bench.relock_run(Path("tt"), "tt", 27.0))


class Parameters(unittest.TestCase):
    def write(self, folder, params):
        path = Path(folder) / "params.json"
        path.write_text(json.dumps(params))
        return path

    def test_a_written_set_loads_and_keeps_its_origin(self):
        params = parameters()
        params["generated"] = "by tools/params.py"
        with tempfile.TemporaryDirectory() as folder:
            loaded = model.load_params(self.write(folder, params))
        self.assertEqual(loaded["generated"], "by tools/params.py")

    def test_missing_file_fails(self):
        with self.assertRaises(model.ModelError):
            model.load_params(CASES / "absent.json")

    def test_garbled_files_fail(self):
        for name in ("truncated.json", "not_json.json"):
            with self.subTest(name=name), self.assertRaises(model.ModelError):
                model.load_params(CASES / name)

    def test_each_missing_key_fails(self):
        base = parameters()
        for key in model.FLOATS + model.CURRENTS + ("corner", "bands", "kvp_hz_per_v", "noise"):
            params = copy.deepcopy(base)
            del params[key]
            with self.subTest(key=key), self.assertRaises(model.ModelError):
                model.check_params(params)

    def test_each_use_needs_its_own_keys(self):
        base = parameters()
        for use, keys in model.USES.items():
            for key in keys:
                params = copy.deepcopy(base)
                del params[key]
                with self.subTest(use=use, key=key), self.assertRaises(model.ModelError):
                    model.check_params(params, use)

    def test_a_set_without_noise_serves_the_plant_and_the_step(self):
        params = parameters()
        del params["noise"]
        for use in ("plant", "step"):
            self.assertNotIn("noise", model.check_params(copy.deepcopy(params), use))
        with self.assertRaises(model.ModelError):
            model.check_params(copy.deepcopy(params), "model")
        del params["osc_startup_s"]
        model.check_params(copy.deepcopy(params), "step")
        with self.assertRaises(model.ModelError):
            model.check_params(copy.deepcopy(params), "plant")

    def test_a_key_that_is_there_is_checked_even_where_the_use_skips_it(self):
        params = parameters()
        params["noise"]["pfd_jitter_s"] = -1e-12
        with self.assertRaises(model.ModelError):
            model.check_params(params, "step")
        params = parameters()
        params["osc_startup_s"] = "15n"
        with self.assertRaises(model.ModelError):
            model.check_params(params, "step")

    def test_an_unknown_use_fails(self):
        with self.assertRaises(model.ModelError):
            model.check_params(parameters(), "relock")

    def test_a_file_loads_for_its_use(self):
        params = parameters()
        del params["noise"]
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, params)
            self.assertNotIn("noise", model.load_params(path, "plant"))
            with self.assertRaises(model.ModelError):
                model.load_params(path)

    def test_bad_values_fail(self):
        cases = {
            "text for a number": lambda p: p.update(rp_ohm="30k"),
            "zero pump gain": lambda p: p.update(ip_gain_a=0.0),
            "negative latency": lambda p: p.update(release_latency_s=-1e-12),
            "short current table": lambda p: p.update(ii_up_a=p["ii_up_a"][:15]),
            "31 bands": lambda p: p.update(bands=p["bands"][:31]),
            "falling vint": lambda p: p["bands"][3].update(vint_v=list(reversed(p["bands"][3]["vint_v"]))),
            "band beyond 31": lambda p: p.update(kvp_hz_per_v={"32": 150e6}),
            "noise not covering 100 MHz": lambda p: p["noise"]["vco"].update(offset_hz=[1e3, 1e7]),
            "not finite": lambda p: p.update(cp_f=float("nan")),
        }
        for name, spoil in cases.items():
            params = copy.deepcopy(parameters())
            spoil(params)
            with self.subTest(case=name), self.assertRaises(model.ModelError):
                model.check_params(params)


if __name__ == "__main__":
    unittest.main()
