"""Datasheet tables against known answers"""

import tempfile
import unittest
from pathlib import Path

from tools import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"
SPE = {"name": "static_phase_error", "figure": "pump.spe_ps", "max": 25, "unit": "ps"}
OVERLAP = {"name": "band_overlap", "figure": "vco.overlap_min_pct", "min": 20, "unit": "%"}


class Values(unittest.TestCase):
    def setUp(self):
        self.values = datasheet.read_values(CASES / "values.csv")

    def test_worst_under_a_max_is_the_largest_in_both_orders(self):
        self.assertEqual(datasheet.worst(SPE, self.values[("static_phase_error", "tt")]), 30.0)
        self.assertEqual(datasheet.worst(SPE, self.values[("static_phase_error", "slow")]), 20.0)

    def test_worst_over_a_min_is_the_smallest_in_both_orders(self):
        self.assertEqual(datasheet.worst(OVERLAP, self.values[("band_overlap", "tt")]), 40.2)
        self.assertEqual(datasheet.worst(OVERLAP, self.values[("band_overlap", "fast")]), 50.1)

    def test_a_row_bound_both_ways_gives_its_range(self):
        both = {"name": "loop_count", "min": 25, "max": 25}
        self.assertEqual(datasheet.worst(both, [(24.0, "schematic"), (26.0, "schematic")]), (24.0, 26.0))
        self.assertTrue(datasheet.missed(both, (24.0, 26.0)))
        self.assertFalse(datasheet.missed(both, (25.0, 25.0)))

    def test_missed_follows_the_limit_side(self):
        self.assertTrue(datasheet.missed(SPE, 30.0))
        self.assertFalse(datasheet.missed(SPE, 20.0))
        self.assertTrue(datasheet.missed(OVERLAP, 19.9))
        self.assertFalse(datasheet.missed(OVERLAP, 40.2))

    def test_table_marks_the_source_and_the_miss(self):
        lines = datasheet.row_table([SPE], self.values)
        self.assertIn("| static_phase_error | ≤ 25 ps | 30, missed | 20 | no value | pump | schematic with the "
                      "extracted pumps |", lines)

    def test_a_bench_holding_the_drawn_pumps_says_so(self):
        lines = datasheet.row_table([OVERLAP], self.values, extracted={"vco"})
        self.assertIn("| band_overlap | ≥ 20 % | 40.2 | no value | 50.1 | vco | schematic with the extracted pumps |", lines)
        lines = datasheet.row_table([OVERLAP], self.values)
        self.assertIn("| band_overlap | ≥ 20 % | 40.2 | no value | 50.1 | vco | schematic |", lines)

    def test_the_benches_that_hold_the_drawn_pumps(self):
        benches = datasheet.extracted_benches(datasheet.read_toml(datasheet.ROOT / "signoff" / "nitka.toml"))
        self.assertTrue({"loop", "model", "pump", "wake"} <= benches)
        self.assertFalse({"div", "out", "flow"} & benches)

    def test_a_row_without_a_netlist_takes_its_bench_as_source(self):
        logic = {"name": "logic_bench", "figure": "logic.failures", "max": 0, "corners": ["tt"]}
        lines = datasheet.row_table([logic], self.values)
        self.assertIn("| logic_bench | ≤ 0 | 0 |  |  | logic | RTL in Icarus, against the model |", lines)

    def test_skewed_corners_take_their_own_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text("row,where,value,unit,netlist\nduty,tt,0.5,%,schematic\nduty,sf,1.6,%,schematic\n"
                            "duty,fs,0.2,%,schematic\n")
            values = datasheet.read_values(path)
        duty = {"name": "duty", "figure": "out.duty_error_pct", "max": 3, "unit": "%"}
        lines = datasheet.row_table([duty], values, corners=("tt", "slow", "fast", "sf", "fs"))
        self.assertEqual(lines[0], "| row | limit | tt | slow | fast | sf | fs | bench | source |")
        self.assertEqual(lines[1], "|---|---|---|---|---|---|---|---|---|")
        self.assertIn("| duty | ≤ 3 % | 0.5 | no value | no value | 1.6 | 0.2 | out | schematic |", lines)
        self.assertEqual(datasheet.corners_of(datasheet.read_toml(datasheet.ROOT / "signoff" / "nitka.toml")),
                         ("tt", "slow", "fast", "sf", "fs"))

    def test_missing_garbled_or_cornerless_values_fail(self):
        for name in ("absent.csv", "garbled.csv", "no_corner.csv"):
            with self.subTest(name), self.assertRaises(datasheet.DatasheetError):
                datasheet.read_values(CASES / name)


class Area(unittest.TestCase):
    def test_device_area_splits_capacitors_from_the_rest(self):
        circuits = datasheet.subcircuits([CASES / "blocks.sp"])
        capacitors, others = datasheet.device_area("outer", circuits, {"sg13g2_inv_1": 5.0})
        self.assertAlmostEqual(capacitors, 200.0)
        self.assertAlmostEqual(others, 20.0 + 2 * 2.0 * 1.0 + 5.0)

    def test_unknown_cell_fails(self):
        circuits = datasheet.subcircuits([CASES / "blocks.sp"])
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.device_area("outer", circuits, {})


if __name__ == "__main__":
    unittest.main()
