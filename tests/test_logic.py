"""Known answers of the logic bench's result reading"""

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


class ReadResults(unittest.TestCase):
    def test_all_passed(self):
        cases, misses = logic.read_results(CASES / "results_pass.xml")
        self.assertEqual(cases, ["cold_start/corner=tt/n=25", "bias_wait"])
        self.assertEqual(misses, [])

    def test_failed_and_skipped_cases_are_misses(self):
        cases, misses = logic.read_results(CASES / "results_miss.xml")
        self.assertEqual(len(cases), 3)
        self.assertEqual(misses, ["standby_and_wake", "register_writes"])

    def test_summary_lists_misses_and_counts(self):
        self.assertEqual(logic.summary(CASES / "results_miss.xml"),
                         ["miss: standby_and_wake", "miss: register_writes", "failures = 2", "cases = 3"])
        self.assertEqual(logic.summary(CASES / "results_pass.xml"), ["failures = 0", "cases = 2"])

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "no results file"):
            logic.read_results(CASES / "results_absent.xml")

    def test_cut_file_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.read_results(CASES / "results_cut.xml")

    def test_no_case_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "no case was run"):
            logic.summary(CASES / "results_empty.xml")

    def test_case_without_name_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "without a name"):
            logic.read_results(CASES / "results_unnamed.xml")


class Progress(unittest.TestCase):
    def test_progress_lines_are_picked(self):
        lines = {
            "     0.00ns INFO     cocotb.regression                  running test_ctrl.bias_wait (16/19)":
                "running test_ctrl.bias_wait (16/19)",
            "logic: BIAS: 800 cycles from bias_en to START": "logic: BIAS: 800 cycles from bias_en to START",
            "8065.00ns INFO     cocotb.regression                  test_ctrl.bias_wait passed":
                "test_ctrl.bias_wait passed",
        }
        for line, shown in lines.items():
            self.assertEqual(logic.PROGRESS.match(line)[1], shown)

    def test_other_lines_are_dropped(self):
        for line in ("    value = int(dut.prdata.value)", "** TESTS=19 PASS=19 FAIL=0 SKIP=0"):
            self.assertIsNone(logic.PROGRESS.match(line))


class ColdStart(unittest.TestCase):
    def test_other_n_is_refused(self):
        with self.assertRaisesRegex(logic.BenchError, "25 or 26"):
            logic.coldstart(CASES / "absent.json", 27, CASES / "unused")


if __name__ == "__main__":
    unittest.main()
