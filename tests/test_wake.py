"""Measurements of the wake bench"""

import importlib.util
import sys
import unittest
from pathlib import Path

import numpy as np

from nitka import model
from nitka.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("wake_bench", ROOT / "benches" / "wake.py")
wake = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wake)

STANDBY_BITS = "100100101000010001"
WAKE_BITS = "100100101000011001"
LOCKING_BITS = "100100101000101101"


def trace_log(edges):
    """A log as ngspice prints it, with the wrapper's lines among its own."""
    lines = ["Circuit: * wake on transistors", f"wake_wrap start 1 state 8 wake_timer 0 outputs {STANDBY_BITS}"]
    lines += [f"wake_wrap edge {time} state {state} wake_timer {timer} outputs {bits}"
              for time, state, timer, bits in edges]
    lines.append("No. of Data Rows : 60000")
    return "\n".join(lines)


# a wake as CTRL runs it: two synchroniser edges in STANDBY, WAKE, then LOCKING
WAKE_EDGES = [(1276, 8, 0, STANDBY_BITS), (11276, 8, 0, STANDBY_BITS), (21276, 9, 1, WAKE_BITS),
              (31276, 9, 2, WAKE_BITS), (41276, 6, 3, LOCKING_BITS)]


class Trace(unittest.TestCase):
    def test_lines_read(self):
        print("wrapper trace of a wake")
        trace = wake.read_trace(trace_log(WAKE_EDGES))
        self.assertEqual(len(trace), 6)
        kind, time, state, timer, bits = trace[3]
        self.assertEqual((kind, state, timer), ("edge", 9, 1))
        self.assertAlmostEqual(time, 21.276e-9, delta=1e-15)
        self.assertEqual((bits["vco_en"], bits["hold"], bits["pump_en"], bits["b4"], bits["b0"]), (1, 1, 0, 1, 0))
        self.assertEqual(trace[5][4]["div_run"], 1)

    def test_wake_time(self):
        print("wake cycle from CTRL's own count")
        trace = wake.read_trace(trace_log(WAKE_EDGES))
        self.assertAlmostEqual(wake.clock_period(trace), 10e-9, delta=1e-15)
        self.assertAlmostEqual(wake.wake_time(trace), 11.276e-9, delta=1e-15)

    def test_wake_time_late_in_locking(self):
        edges = [(1276, 6, 147, LOCKING_BITS), (11276, 6, 148, LOCKING_BITS), (21276, 6, 149, LOCKING_BITS)]
        trace = wake.read_trace(trace_log(edges))
        self.assertAlmostEqual(wake.wake_time(trace), 1.276e-9 - 1470e-9, delta=1e-15)
        self.assertAlmostEqual(wake.wake_time(trace, 10.001e-9), 1.276e-9 - 1470.147e-9, delta=1e-15)

    def test_first_change(self):
        trace = wake.read_trace(trace_log(WAKE_EDGES))
        self.assertAlmostEqual(wake.first_change(trace, "vco_en"), 21.276e-9, delta=1e-15)
        self.assertAlmostEqual(wake.first_change(trace, "div_run"), 41.276e-9, delta=1e-15)
        self.assertAlmostEqual(wake.first_change(trace, "hold", 0), 41.276e-9, delta=1e-15)
        with self.assertRaises(MeasureError):
            wake.first_change(trace, "out_en")
        with self.assertRaises(MeasureError):
            wake.first_change(trace, "clk_valid")

    def test_start_checked(self):
        trace = wake.read_trace(trace_log(WAKE_EDGES))
        wake.check_start(trace, wake.start_bits(18, 5, 0, False))
        with self.assertRaises(MeasureError):
            wake.check_start(trace, wake.start_bits(18, 5, 0, True))
        with self.assertRaises(MeasureError):
            wake.check_start(trace, wake.start_bits(17, 5, 0, False))

    def test_garbled_line_fails(self):
        log = trace_log(WAKE_EDGES).replace("wake_timer 2 ", "wake_timer x ")
        with self.assertRaises(MeasureError):
            wake.read_trace(log)
        with self.assertRaises(MeasureError):
            wake.read_trace(trace_log(WAKE_EDGES).replace(WAKE_BITS, WAKE_BITS[:-1]))

    def test_missing_lines_fail(self):
        with self.assertRaises(MeasureError):
            wake.read_trace("Circuit: * wake on transistors\nNo. of Data Rows : 60000")
        with self.assertRaises(MeasureError):
            wake.read_trace(trace_log(WAKE_EDGES[:1]))
        without_start = "\n".join(line for line in trace_log(WAKE_EDGES).splitlines() if "start" not in line)
        with self.assertRaises(MeasureError):
            wake.read_trace(without_start)

    def test_edges_out_of_order_fail(self):
        with self.assertRaises(MeasureError):
            wake.read_trace(trace_log([WAKE_EDGES[1], WAKE_EDGES[0], WAKE_EDGES[2]]))

    def test_no_wake_fails(self):
        trace = wake.read_trace(trace_log(WAKE_EDGES[:2]))
        with self.assertRaises(MeasureError):
            wake.wake_time(trace)


class StartBits(unittest.TestCase):
    def test_standby_and_late(self):
        print("CTRL's outputs at the start of each run")
        standby = wake.start_bits(18, 5, 0, False)
        self.assertEqual("".join(str(standby[name]) for name in wake.CONTROLS), STANDBY_BITS)
        late = wake.start_bits(18, 5, 0, True)
        self.assertEqual((late["vco_en"], late["hold"], late["div_run"], late["pump_en"]), (1, 0, 0, 0))


class Release(unittest.TestCase):
    def setUp(self):
        self.rises = 1e-9 + 5e-9 * np.arange(40)
        self.falls = self.rises + 2.5e-9

    def test_release_edge(self):
        print("release on the rising ref edge after DIV arms")
        self.assertAlmostEqual(wake.release_edge(self.rises, self.falls, 171.3e-9), 176e-9, delta=1e-15)
        # div_run rising after a falling edge waits for the next one
        self.assertAlmostEqual(wake.release_edge(self.rises, self.falls, 173.6e-9), 181e-9, delta=1e-15)
        # swapped edges give another answer
        self.assertNotAlmostEqual(wake.release_edge(self.falls, self.rises, 171.3e-9), 176e-9, delta=1e-12)

    def test_no_release_fails(self):
        with self.assertRaises(MeasureError):
            wake.release_edge(self.rises, self.falls, 300e-9)
        with self.assertRaises(MeasureError):
            wake.release_edge(self.rises[:35], self.falls[:35], 171.3e-9)

    def test_release_phase(self):
        print("release phase from the divider's first clock edge")
        clock = 0.05e-9 + 0.2e-9 * np.arange(1000)
        self.assertAlmostEqual(wake.release_phase(10.0e-9, clock, 5e9), 0.25, places=6)
        self.assertAlmostEqual(wake.release_phase(10.1e-9, clock, 5e9), 0.75, places=6)

    def test_release_phase_fails(self):
        clock = 0.05e-9 + 0.2e-9 * np.arange(100)
        with self.assertRaises(MeasureError):
            wake.release_phase(30e-9, clock, 5e9)
        with self.assertRaises(MeasureError):
            wake.release_phase(10e-9, [10.5e-9], 5e9)
        with self.assertRaises(MeasureError):
            wake.release_phase(10e-9, clock, 0.0)


def square(edges, stop, step=5e-12, vdd=1.2, start_high=False):
    """A clock with the given toggle times and 20 ps edges."""
    time = np.arange(0, stop, step)
    level = np.full_like(time, vdd if start_high else 0.0)
    high = start_high
    for toggle in edges:
        high = not high
        ramp = np.clip((time - toggle) / 20e-12 + 0.5, 0, 1)
        level = np.where(time >= toggle - 10e-12, vdd * ramp if high else vdd * (1 - ramp), level)
    return time, level


class ComparedErrors(unittest.TestCase):
    def test_known_errors(self):
        print("phase errors after the release")
        vdd = 1.2
        ref_rises = 1e-9 + 5e-9 * np.arange(16)
        ref_edges = np.sort(np.concatenate((ref_rises, ref_rises + 2.5e-9)))
        errors = 200e-12 * 0.8 ** np.arange(12) - 20e-12
        fb_rises = ref_rises[2:14] + errors
        fb_edges = np.sort(np.concatenate((fb_rises, fb_rises + 2.5e-9)))
        time, ref = square(ref_edges, 82e-9, step=2e-12)
        _, fb = square(fb_edges, 82e-9, step=2e-12)
        found = wake.compared_errors(time, ref, fb, vdd, 9e-9)
        self.assertEqual(len(found), 10)
        np.testing.assert_allclose(found, errors[:10], atol=0.5e-12)
        self.assertGreater(found[0], 0)
        with self.assertRaises(MeasureError):
            wake.compared_errors(time, ref, fb, vdd, 30e-9)


class CorePulses(unittest.TestCase):
    def test_first_pulse_and_no_runt(self):
        print("first whole pulse of the core clock")
        # out_en rises at 10.05 ns and the spine starts 0.5 ns later with whole pulses of 200 ps
        toggles = 10.55e-9 + 200e-12 * np.arange(40)
        time, spine = square(toggles, 20e-9)
        first, half, runts, checked = wake.core_pulses(time, spine, 1.2, 10.05e-9)
        self.assertAlmostEqual(first, 200e-12, delta=1e-12)
        self.assertAlmostEqual(half, 200e-12, delta=1e-12)
        self.assertEqual(runts, 0)
        self.assertEqual(checked, 20)

    def test_short_first_pulse(self):
        toggles = np.concatenate(([10.55e-9, 10.65e-9], 10.75e-9 + 200e-12 * np.arange(40)))
        time, spine = square(toggles, 20e-9)
        first, half, runts, _ = wake.core_pulses(time, spine, 1.2, 10.05e-9)
        self.assertAlmostEqual(first, 100e-12, delta=1e-12)
        self.assertAlmostEqual(half, 200e-12, delta=2e-12)
        self.assertEqual(runts, 1)

    def test_low_swing_is_a_runt(self):
        time, spine = square(10.55e-9 + 200e-12 * np.arange(40), 20e-9)
        pulse = (time > 11.3e-9) & (time < 11.6e-9)
        spine[pulse] = np.minimum(spine[pulse], 0.9)
        _, _, runts, _ = wake.core_pulses(time, spine, 1.2, 10.05e-9)
        self.assertEqual(runts, 1)

    def test_stopped_clock_fails(self):
        time, spine = square(10.55e-9 + 200e-12 * np.arange(4), 20e-9)
        with self.assertRaises(MeasureError):
            wake.core_pulses(time, spine, 1.2, 10.05e-9)
        with self.assertRaises(MeasureError):
            wake.core_pulses(time[:1], spine[:1], 1.2, 10.05e-9)


class ModelWake(unittest.TestCase):
    def setUp(self):
        self.params = model.load_params(ROOT / "tests" / "cases" / "params_tt.json")
        self.vint = model.lock_vint(self.params, 18, 25)

    def test_first_error(self):
        print("the model's first error after a wake at lock")
        for phase in (0.2, 0.7):
            errors = wake.model_wake(self.params, 18, 5, self.vint, phase)
            expected = self.params["release_latency_s"] + phase / (25 * self.params["fref_hz"])
            self.assertEqual(len(errors), 10)
            self.assertAlmostEqual(errors[0], expected, delta=2e-12)
            # the loop pulls a lagging fb in
            self.assertLess(abs(errors[-1]), abs(errors[0]))

    def test_vint_at(self):
        print("vint for a frequency in the model's band")
        frequency = model.band_frequency(self.params, 18, 0.6)
        self.assertAlmostEqual(wake.vint_at(self.params, 18, frequency), 0.6, places=6)
        higher = model.band_frequency(self.params, 18, 0.7)
        self.assertAlmostEqual(wake.vint_at(self.params, 18, higher), 0.7, places=6)
        with self.assertRaises(model.ModelError):
            wake.vint_at(self.params, 18, 6e9)

    def test_droop_moves_the_error(self):
        # a higher vint runs faster, so fb comes earlier
        at_lock = wake.model_wake(self.params, 18, 5, self.vint, 0.5)
        high = wake.model_wake(self.params, 18, 5, self.vint + 0.01, 0.5)
        self.assertLess(high[0], at_lock[0])


if __name__ == "__main__":
    unittest.main()
