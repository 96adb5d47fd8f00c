"""Measurements of the stop bench"""

import importlib.util
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from nitka.measure import MeasureError
from tests.test_wake import square

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("stop_bench", ROOT / "benches" / "stop.py")
stop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stop)

VDD = 1.2
# toggles every 200 ps from 1 ns, the last fall at 6.8 ns
TOGGLES = 1e-9 + 200e-12 * np.arange(30)


class StopPulses(unittest.TestCase):
    def test_whole_pulses_to_the_end(self):
        print("core clock stopped after whole pulses")
        time, spine = square(TOGGLES, 9e-9)
        half, ending, runts = stop.stop_pulses(time, spine, VDD, 5.1e-9)
        self.assertAlmostEqual(half, 200e-12, delta=1e-12)
        self.assertEqual(ending, 5)
        self.assertEqual(runts, 0)

    def test_short_last_pulse(self):
        toggles = TOGGLES.copy()
        toggles[-1] = toggles[-2] + 80e-12
        time, spine = square(toggles, 9e-9)
        self.assertEqual(stop.stop_pulses(time, spine, VDD, 5.1e-9)[2], 1)

    def test_short_low_gap_is_not_a_short_pulse(self):
        toggles = TOGGLES.copy()
        toggles[-2] = toggles[-3] + 80e-12
        toggles[-1] = toggles[-2] + 200e-12
        time, spine = square(toggles, 9e-9)
        self.assertEqual(stop.stop_pulses(time, spine, VDD, 5.1e-9)[2], 0)

    def test_pulse_before_the_stop_is_not_judged(self):
        toggles = TOGGLES.copy()
        toggles[21] = toggles[20] + 80e-12
        time, spine = square(toggles, 9e-9)
        self.assertEqual(stop.stop_pulses(time, spine, VDD, 5.5e-9)[2], 0)
        self.assertEqual(stop.stop_pulses(time, spine, VDD, 5.05e-9)[2], 1)

    def test_low_swing_is_a_runt(self):
        time, spine = square(TOGGLES, 9e-9)
        pulse = (time > 6.55e-9) & (time < 6.85e-9)
        spine[pulse] = np.minimum(spine[pulse], 0.9)
        self.assertEqual(stop.stop_pulses(time, spine, VDD, 5.1e-9)[2], 1)

    def test_swing_stopped_part_way(self):
        time, spine = square(TOGGLES, 9e-9)
        late = time > 7.5e-9
        spine[late] = 0.4 * VDD
        self.assertEqual(stop.stop_pulses(time, spine, VDD, 5.1e-9)[2], 1)

    def test_ends_high(self):
        time, spine = square(TOGGLES[:-1], 9e-9)
        self.assertEqual(stop.stop_pulses(time, spine, VDD, 5.1e-9)[2], 0)
        late = time > 7.5e-9
        spine[late] = 0.7 * VDD
        self.assertEqual(stop.stop_pulses(time, spine, VDD, 5.1e-9)[2], 1)

    def test_clock_that_never_ran_fails(self):
        time, spine = square(TOGGLES[:4], 9e-9)
        with self.assertRaises(MeasureError):
            stop.stop_pulses(time, spine, VDD, 5.1e-9)

    def test_garbled_trace_fails(self):
        time, spine = square(TOGGLES, 9e-9)
        spine[100] = np.nan
        with self.assertRaises(MeasureError):
            stop.stop_pulses(time, spine, VDD, 5.1e-9)
        with self.assertRaises(MeasureError):
            stop.stop_pulses(time[:1], spine[:1], VDD, 5.1e-9)


class Stops(unittest.TestCase):
    def test_enable_levels(self):
        print("enable edges of the stop bench")
        self.assertEqual(stop.pwl(1.2, 1e-9), "0 0 1.0000e-09 0 1.0500e-09 1.2")
        self.assertEqual(stop.pwl(1.2, 20e-9, 27.13e-9),
                         "0 0 2.0000e-08 0 2.0050e-08 1.2 2.7130e-08 1.2 2.7180e-08 0")

    def test_shared_deck_holds_both_enables_high(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = {name: str(Path(folder) / f"{name.lower()}.spice")
                     for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
            for path in paths.values():
                Path(path).write_text("* stand-in\n")
            with mock.patch.dict(os.environ, paths):
                deck = stop.deck(1.2)
        self.assertNotIn(".control", deck)
        self.assertIn("Vvco_en vco_drive 0 PWL(0 0 1.0000e-09 0 1.0500e-09 1.2)\n", deck)
        self.assertIn("Vout_en out_drive 0 PWL(0 0 2.0000e-08 0 2.0050e-08 1.2)\n", deck)

    def test_each_stop_carries_the_paused_run_on(self):
        lines = stop.stop_lines(1.2, 27.13e-9, "/runs/stop", "stop_1")
        self.assertEqual(lines[0], "delete all")
        self.assertIn("alter @vvco_en[pwl] = [ 0 0 1.0000e-09 0 1.0500e-09 1.2 2.7130e-08 1.2 2.7180e-08 0 ]", lines)
        self.assertIn("alter @vout_en[pwl] = [ 0 0 2.0000e-08 0 2.0050e-08 1.2 2.7130e-08 1.2 2.7180e-08 0 ]", lines)
        self.assertIn("stop when time > 3.1130e-08", lines)
        self.assertLess(lines.index("stop when time > 3.1130e-08"), lines.index("resume"))
        self.assertEqual(lines[-1], "wrdata /runs/stop/stop_1.txt v(spine) v(vco_en) v(out_en)")

    def test_shared_run_ends_before_every_stop(self):
        self.assertLess(stop.STOP - stop.SHARED_MARGIN, stop.STOP + min(stop.OFFSETS))
        self.assertGreater(stop.SHARED_MARGIN, 0)


if __name__ == "__main__":
    unittest.main()
