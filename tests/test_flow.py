"""Known answers of the flow bench's report reading"""

import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def corner(setup, hold, late, early, unrouted):
    return {"setup": setup, "hold": hold, "late_pct": late, "early_pct": early, "unrouted": unrouted}


class ParseTiming(unittest.TestCase):
    def test_slow_log(self):
        timing = flow.parse_timing(case("timing_slow.log"))
        self.assertAlmostEqual(timing["setup"], -0.1234)
        self.assertAlmostEqual(timing["hold"], 0.0456)
        self.assertAlmostEqual(timing["late_pct"], 5.0, places=3)
        self.assertAlmostEqual(timing["early_pct"], 5.0, places=3)
        self.assertEqual(timing["unrouted"], 0)

    def test_fast_log(self):
        timing = flow.parse_timing(case("timing_fast.log"))
        self.assertAlmostEqual(timing["setup"], 2.5)
        self.assertAlmostEqual(timing["hold"], -0.012)
        self.assertAlmostEqual(timing["late_pct"], 4.0, places=3)
        self.assertAlmostEqual(timing["early_pct"], 5.0, places=3)
        self.assertEqual(timing["unrouted"], 2)

    def test_missing_section_fails(self):
        text = case("timing_slow.log").replace("== hold\nworst slack min 0.0456\n", "")
        with self.assertRaises(flow.ReportError):
            flow.parse_timing(text)

    def test_garbled_slack_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.parse_timing(case("timing_slow.log").replace("worst slack max -0.1234", "worst slack max -0.1x34"))

    def test_slack_of_the_wrong_kind_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.parse_timing(case("timing_slow.log").replace("worst slack min 0.0456", "worst slack max 0.0456"))

    def test_path_without_arrival_fails(self):
        text = case("timing_slow.log").replace("0.900000   data arrival time", "0.900000   data arrival")
        with self.assertRaises(flow.ReportError):
            flow.parse_timing(text)

    def test_swapped_edges_match_no_path(self):
        blocks = flow.sections(case("timing_slow.log"))
        swapped = [line.replace(" ^ reset_sync[1]$_DFF_PN0_/Q", " v reset_sync[1]$_DFF_PN0_/Q")
                   for line in blocks["early_plain"]]
        with self.assertRaises(flow.ReportError):
            flow.derate_ratio(blocks["early_derated"], swapped)

    def test_paths_with_different_derates_fail(self):
        blocks = flow.sections(case("timing_slow.log"))
        uneven = [line.replace("2.380000", "2.400000") for line in blocks["late_derated"]]
        with self.assertRaises(flow.ReportError):
            flow.derate_ratio(uneven, blocks["late_plain"])

    def test_missing_unrouted_count_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.parse_timing(case("timing_slow.log").replace("unrouted nets 0 of 120", "unrouted nets none"))


class ParseReports(unittest.TestCase):
    def test_drc_report(self):
        self.assertEqual(flow.parse_drc(case("drc_two.rpt")), 2)
        self.assertEqual(flow.parse_drc(case("drc_clean.rpt")), 0)

    def test_garbled_drc_report_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.parse_drc(case("drc_two.rpt").replace("violation type: Metal Spacing", "violation Metal Spacing"))

    def test_route_log_takes_the_last_counts(self):
        self.assertEqual(flow.parse_route_log(case("route.log")), (2, 3))

    def test_route_log_without_antenna_check_fails(self):
        text = "\n".join(line for line in case("route.log").splitlines() if "ANT-0002" not in line)
        with self.assertRaises(flow.ReportError):
            flow.parse_route_log(text)

    def test_route_log_with_unrouted_nets_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.parse_route_log(case("route.log") + "Error: Design has unrouted nets.\n")

    def test_area_takes_the_last_line(self):
        self.assertAlmostEqual(flow.parse_area(case("report.log")), 47744.0)

    def test_missing_area_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.parse_area(case("report.log").replace("Design area", "Area"))

    def test_missing_file_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.read_text(CASES / "no_such_report.rpt")


class Combine(unittest.TestCase):
    def test_known_answer(self):
        timing = {"slow": flow.parse_timing(case("timing_slow.log")),
                  "fast": flow.parse_timing(case("timing_fast.log"))}
        figures = flow.combine(timing, 2, (2, 3), 47744.0)
        self.assertAlmostEqual(figures["setup_slack_slow_ns"], -0.1234)
        self.assertAlmostEqual(figures["hold_slack_fast_ns"], -0.012)
        self.assertEqual(figures["violations"], 2 + 3 + 2)
        self.assertAlmostEqual(figures["derate_pct"], 4.0)
        self.assertAlmostEqual(figures["area_um2"], 47744.0)

    def test_worst_in_both_orders(self):
        one = corner(0.5, 0.1, 5.0, 4.5, 0)
        other = corner(1.5, 0.2, 4.2, 5.0, 3)
        for slow, fast in ((one, other), (other, one)):
            figures = flow.combine({"slow": slow, "fast": fast}, 0, (0, 0), 1.0)
            self.assertAlmostEqual(figures["derate_pct"], 4.2)
            self.assertEqual(figures["violations"], 3)
            self.assertAlmostEqual(figures["setup_slack_slow_ns"], slow["setup"])
            self.assertAlmostEqual(figures["hold_slack_fast_ns"], fast["hold"])

    def test_early_derate_counts_as_well(self):
        for late, early in ((5.0, 3.0), (3.0, 5.0)):
            figures = flow.combine({"slow": corner(1, 1, late, early, 0), "fast": corner(1, 1, 5, 5, 0)},
                                   0, (0, 0), 1.0)
            self.assertAlmostEqual(figures["derate_pct"], 3.0)

    def test_drc_report_and_log_disagreeing_fails(self):
        timing = {"slow": corner(1, 1, 5, 5, 0), "fast": corner(1, 1, 5, 5, 0)}
        with self.assertRaises(flow.ReportError):
            flow.combine(timing, 0, (4, 0), 1.0)

    def test_missing_corner_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.combine({"slow": corner(1, 1, 5, 5, 0)}, 0, (0, 0), 1.0)


class StepCpu(unittest.TestCase):
    LINE = "Elapsed time: 0:10.66[h:]min:sec. CPU time: user {user} sys {system} (99%). Peak memory: 61952KB.\n"

    def log(self, user, system):
        return "[INFO GRT-0018] Total wirelength: 144079 um\n" + self.LINE.format(user=user, system=system)

    def test_known_answer(self):
        self.assertAlmostEqual(flow.parse_step_cpu(self.log("723.38", "2.18")), 725.56)

    def test_missing_line_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.parse_step_cpu("[INFO GRT-0018] Total wirelength: 144079 um\n")

    def test_garbled_line_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.parse_step_cpu(self.log("72x.38", "2.18"))

    def test_two_lines_fail(self):
        with self.assertRaises(flow.ReportError):
            flow.parse_step_cpu(self.log("1.0", "0.5") + self.log("2.0", "0.5"))

    def test_folder_of_logs(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "5_2_route.log").write_text(self.log("700.0", "25.5"))
            Path(folder, "1_2_yosys.log").write_text(self.log("10.39", "0.22"))
            Path(folder, "1_synth.json").write_text("{}")
            steps = flow.step_cpu(folder)
        self.assertEqual(list(steps), ["1_2_yosys", "5_2_route"])
        self.assertAlmostEqual(steps["5_2_route"], 725.5)
        self.assertAlmostEqual(sum(steps.values()), 736.11)

    def test_step_without_its_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "1_2_yosys.log").write_text(self.log("10.39", "0.22"))
            Path(folder, "5_2_route.tmp.log").write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
            with self.assertRaises(flow.ReportError):
                flow.step_cpu(folder)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(flow.ReportError):
                flow.step_cpu(folder)

    def test_flow_counted_once(self):
        steps = {"1_2_yosys": 10.0, "5_2_route": 100.0}
        self.assertAlmostEqual(flow.bench_cpu(130.0, steps, built=True), 130.0)
        self.assertAlmostEqual(flow.bench_cpu(20.0, steps, built=False), 130.0)


class Bench(unittest.TestCase):
    def test_missing_flow_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, FLOW_HOME=os.environ.get("FLOW_HOME", folder))
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--flow-dir", folder],
                                    env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("flow bench failed", result.stderr)
        self.assertNotIn("violations =", result.stdout)


if __name__ == "__main__":
    unittest.main()
