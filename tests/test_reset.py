"""Known answers of the reset test's log reading"""

import contextlib
import importlib.util
import io
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches" / "reset.py")
reset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reset)


def state_lines(state, unknown=(), wrong=(), bits=30):
    """Log lines of one state: reached, then a check under reset and one after release."""
    lines = [f"reached {state} at 1000 ns, 900 ns after release"]
    lines += [f"unknown {name} in {state} asserted" for name in unknown]
    lines += [f"wrong {name} in {state} asserted" for name in wrong]
    lines.append(f"check {state} asserted: bits {bits} unknown {len(unknown)} wrong {len(wrong)}")
    lines.append(f"check {state} released: bits {bits} unknown 0 wrong 0")
    return lines


def whole_log(flags=None, skip=()):
    flags = flags or {}
    lines = []
    for state in reset.STATES:
        if state not in skip:
            lines += state_lines(state, *flags.get(state, ((), ())))
    return "\n".join(lines + ["done"]) + "\n"


class ParseLog(unittest.TestCase):
    def test_clean_log(self):
        figures = reset.parse_log(whole_log())
        self.assertEqual(figures["unknown_outputs"], 0)
        self.assertEqual(figures["wrong_outputs"], 0)
        self.assertEqual(figures["outputs_checked"], 30)
        self.assertEqual(figures["states_reset"], 11)
        self.assertEqual(figures["checks"], 22)
        self.assertEqual(figures["missing"], [])
        self.assertAlmostEqual(figures["reached"]["LOCKED"], 900e-9)

    def test_unknown_bits_are_counted_once_each(self):
        flags = {"SEARCH": (("band[2]", "lock"), ()), "WAKE": (("lock",), ("hold",)),
                 "FAIL": (("icp[0]",), ())}
        figures = reset.parse_log(whole_log(flags))
        self.assertEqual(figures["unknown_outputs"], 3)
        self.assertEqual(figures["wrong_outputs"], 1)

    def test_order_of_states_does_not_matter(self):
        forward = reset.parse_log(whole_log({"GAIN": (("lock",), ()), "LOCKED": (("prdata[7]",), ())}))
        backward = reset.parse_log(whole_log({"GAIN": (("prdata[7]",), ()), "LOCKED": (("lock",), ())}))
        self.assertEqual(forward["unknown_outputs"], 2)
        self.assertEqual(backward["unknown_outputs"], 2)

    def test_first_arrival_is_kept(self):
        text = whole_log().replace("reached WAKE", "reached STANDBY at 5 ns, 3000 ns after release\nreached WAKE")
        self.assertAlmostEqual(reset.parse_log(text)["reached"]["STANDBY"], 900e-9)

    def test_state_never_reached_is_missing(self):
        figures = reset.parse_log(whole_log(skip=("CLOSE",)))
        self.assertEqual(figures["states_reset"], 10)
        self.assertEqual(figures["missing"], ["CLOSE"])

    def test_state_reached_but_not_reset_is_missing(self):
        text = whole_log().replace("check GAIN asserted", "check GAIN held")
        self.assertEqual(reset.parse_log(text)["missing"], ["GAIN"])

    def test_garbled_line_fails(self):
        with self.assertRaises(reset.LogError):
            reset.parse_log(whole_log().replace("check BIAS released: bits 30", "check BIAS released: bits thirty"))

    def test_truncated_log_fails(self):
        with self.assertRaises(reset.LogError):
            reset.parse_log(whole_log().replace("done\n", ""))

    def test_empty_log_fails(self):
        with self.assertRaises(reset.LogError):
            reset.parse_log("")

    def test_count_that_disagrees_with_its_list_fails(self):
        text = whole_log().replace("check START asserted: bits 30 unknown 0", "check START asserted: bits 30 unknown 1")
        with self.assertRaises(reset.LogError):
            reset.parse_log(text)

    def test_unknown_state_fails(self):
        with self.assertRaises(reset.LogError):
            reset.parse_log(whole_log().replace("reached BIAS", "reached BIASED"))

    def test_checks_of_different_widths_fail(self):
        text = whole_log().replace("check LOCKED released: bits 30", "check LOCKED released: bits 29")
        with self.assertRaises(reset.LogError):
            reset.parse_log(text)

    def test_output_after_the_end_fails(self):
        with self.assertRaises(reset.LogError):
            reset.parse_log(whole_log() + "reached BIAS at 1 ns, 1 ns after release\n")


class MissingTool(unittest.TestCase):
    def test_without_icarus_the_test_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {"PATH": folder, "SIGNOFF_DIR": folder}
            with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(io.StringIO()), \
                    contextlib.redirect_stderr(io.StringIO()):
                self.assertNotEqual(reset.main(), 0)


if __name__ == "__main__":
    unittest.main()
