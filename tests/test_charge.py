"""Known answers of the charge bench"""

import importlib.util
import unittest
from pathlib import Path

import numpy as np

from nitka.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "charge"
spec = importlib.util.spec_from_file_location("charge_bench", ROOT / "benches" / "charge.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

T_REF = bench.T_REF


def pulse(time, start, width, height=1.0, edge=10e-12):
    """Trapezoid of the given height, width measured at half height."""
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
    return height * (rise - fall)


def waves(rises, leads, width, up_current, dn_current, vdd=1.2):
    """Stage inputs and pump ports for UP leading DN by each lead, and the current that they give."""
    time = np.arange(0, rises[-1] + T_REF / 2 + 1e-12, 1e-12)
    qup, qdn, current = (np.zeros_like(time) for _ in range(3))
    for rise, lead in zip(rises, leads):
        qup += pulse(time, rise - lead, width + lead, vdd)
        qdn += pulse(time, rise, width, vdd)
        current += pulse(time, rise - lead, width + lead, up_current) - pulse(time, rise, width, dn_current)
    return time, {"v(qup)": qup, "v(qdn)": qdn, "v(up)": qup.copy(), "v(dn)": qdn.copy(),
                  "i(vint_meter)": current}


class OutputStages(unittest.TestCase):
    def test_both_stages_of_the_project_pfd(self):
        stages = bench.output_stages((ROOT / "blocks" / "pfd.sp").read_text())
        self.assertIn(".subckt pfd_up_stage qup up upb vdd vss\n", stages)
        self.assertIn(".subckt pfd_dn_stage qdn dn dnb vdd vss\n", stages)
        up = stages.split(".ends pfd_up_stage")[0]
        dn = stages.split(".ends pfd_up_stage")[1]
        self.assertIn("Xupdrv up up_t vdd vss sg13g2_inv_8", up)
        self.assertNotIn("\nXdn", up)
        self.assertIn("Xdnbdrv dnb dn_i vdd vss sg13g2_inv_8", dn)
        self.assertNotIn("\nXup", dn)
        self.assertNotIn("flop", stages)
        self.assertEqual(up.count("\nX"), dn.count("\nX"))

    def test_missing_stage_or_subcircuit_fails(self):
        with self.assertRaises(MeasureError):
            bench.output_stages((CASES / "pfd_without_dn.sp").read_text())
        with self.assertRaises(MeasureError):
            bench.output_stages("* no phase detector here\n.end\n")


class PulseEdges(unittest.TestCase):
    def test_up_leads_and_both_end_together(self):
        up, dn, rises, alone = bench.pulse_edges([6e-12, -4e-12], 400e-12, first=1e-9)
        np.testing.assert_allclose(rises, [1e-9, 6e-9])
        # The sources are inverted: a fall starts a pulse.
        self.assertEqual([high for _, high in up[:4]], [False, True, False, True])
        np.testing.assert_allclose([t for t, _ in up[:4]], [0.994e-9, 1.4e-9, 6.004e-9, 6.4e-9])
        np.testing.assert_allclose([t for t, _ in dn[:4]], [1e-9, 1.4e-9, 6e-9, 6.4e-9])
        self.assertAlmostEqual(alone, 11e-9)
        np.testing.assert_allclose([t for t, _ in up[4:]], [11e-9, 13e-9])
        np.testing.assert_allclose([t for t, _ in dn[4:]], [13.5e-9, 15.5e-9])

    def test_impossible_pulses_fail(self):
        for offsets, width in (([], 400e-12), ([0.0], 0.0), ([0.0], 3e-9), ([-500e-12], 400e-12),
                               ([2e-9], 400e-12)):
            with self.assertRaises(MeasureError):
                bench.pulse_edges(offsets, width)


class CycleFigures(unittest.TestCase):
    def test_offset_charge_and_widths(self):
        rises = [3e-9, 8e-9]
        time, wave = waves(rises, [10e-12, -20e-12], 400e-12, 400e-6, 390e-6)
        cycles = bench.cycle_figures(time, wave, rises, 1.2)
        self.assertAlmostEqual(cycles[0]["offset"], 10e-12, delta=0.01e-12)
        self.assertAlmostEqual(cycles[1]["offset"], -20e-12, delta=0.01e-12)
        # 400 uA for 410 ps less 390 uA for 400 ps, then 400 uA for 380 ps less the same
        self.assertAlmostEqual(cycles[0]["charge"], 8e-15, delta=0.01e-15)
        self.assertAlmostEqual(cycles[1]["charge"], -4e-15, delta=0.01e-15)
        self.assertAlmostEqual(cycles[0]["up"], 410e-12, delta=0.01e-12)
        self.assertAlmostEqual(cycles[1]["up"], 380e-12, delta=0.01e-12)
        self.assertAlmostEqual(cycles[1]["dn"], 400e-12, delta=0.01e-12)

    def test_swapped_up_and_dn_reverse_the_offset(self):
        rises = [3e-9]
        time, wave = waves(rises, [10e-12], 400e-12, 400e-6, 400e-6)
        wave["v(qup)"], wave["v(qdn)"] = wave["v(qdn)"], wave["v(qup)"]
        self.assertAlmostEqual(bench.cycle_figures(time, wave, rises, 1.2)[0]["offset"], -10e-12, delta=0.01e-12)

    def test_missing_or_garbled_waveform_fails(self):
        rises = [3e-9]
        time, wave = waves(rises, [0.0], 400e-12, 400e-6, 400e-6)
        del wave["i(vint_meter)"]
        with self.assertRaises(MeasureError):
            bench.cycle_figures(time, wave, rises, 1.2)
        time, wave = waves(rises, [0.0], 400e-12, 400e-6, 400e-6)
        wave["i(vint_meter)"][100] = np.nan
        with self.assertRaises(MeasureError):
            bench.cycle_figures(time, wave, rises, 1.2)
        time, wave = waves(rises, [0.0], 400e-12, 400e-6, 400e-6)
        wave["v(dn)"] = np.zeros_like(time)
        with self.assertRaises(MeasureError):
            bench.cycle_figures(time, wave, rises, 1.2)


class AloneCurrents(unittest.TestCase):
    def test_settled_levels_as_magnitudes(self):
        time = np.arange(0, 6e-9, 1e-12)
        start = 0.5e-9
        # The pumps follow the sources 0.1 ns late, and a slow start on UP lies before the averaged window.
        up_start = start + 0.1e-9
        dn_start = up_start + bench.ALONE + bench.ALONE_GAP
        current = (pulse(time, up_start, bench.ALONE, 410e-6) - pulse(time, up_start, 0.5e-9, 100e-6)
                   - pulse(time, dn_start, bench.ALONE, 380e-6))
        up, dn = bench.alone_currents(time, current, start)
        self.assertAlmostEqual(up, 410e-6, delta=1e-9)
        self.assertAlmostEqual(dn, 380e-6, delta=1e-9)

    def test_wrong_signs_fail(self):
        time = np.arange(0, 6e-9, 1e-12)
        start = 0.5e-9
        dn_start = start + bench.ALONE + bench.ALONE_GAP
        current = -pulse(time, start, bench.ALONE, 410e-6) + pulse(time, dn_start, bench.ALONE, 380e-6)
        with self.assertRaises(MeasureError):
            bench.alone_currents(time, current, start)
        with self.assertRaises(MeasureError):
            bench.alone_currents(time[:1000], current[:1000], start)


class ZeroAndReach(unittest.TestCase):
    @staticmethod
    def cycles(offsets, zero, slope=400e-6):
        return [{"offset": offset, "charge": slope * (offset - zero)} for offset in offsets]

    def test_zero_inside_and_outside_the_pair(self):
        zero, slope, reach = bench.zero_and_reach(self.cycles([-10e-12, 10e-12, 10e-12, -10e-12], 4e-12))
        self.assertAlmostEqual(zero, 4e-12, delta=1e-16)
        self.assertAlmostEqual(slope, 400e-6, delta=1e-9)
        self.assertAlmostEqual(reach, -6e-12, delta=1e-16)
        zero, _, reach = bench.zero_and_reach(self.cycles([-10e-12, 10e-12], 30e-12))
        self.assertAlmostEqual(reach, 20e-12, delta=1e-16)
        zero, _, reach = bench.zero_and_reach(self.cycles([10e-12, -10e-12], -25e-12))
        self.assertAlmostEqual(zero, -25e-12, delta=1e-16)
        self.assertAlmostEqual(reach, 15e-12, delta=1e-16)

    def test_falling_line_or_single_offset_fails(self):
        with self.assertRaises(MeasureError):
            bench.zero_and_reach(self.cycles([-10e-12, 10e-12], 0.0, slope=-400e-6))
        with self.assertRaises(MeasureError):
            bench.zero_and_reach(self.cycles([5e-12, 5e-12], 0.0))


if __name__ == "__main__":
    unittest.main()
