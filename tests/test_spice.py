"""Cost record of the ngspice runs"""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from nitka import spice

BLOCK = """Transient iterations = 999
Total elapsed time (seconds) = 41.2

Number of lines in the deck = 80
Total iterations = 4410
Transient iterations = 4400
Circuit Equations = 120
Transient timepoints = 1500
Accepted timepoints = 1480
Rejected timepoints = 20
Total analysis time (seconds) = 40.5
Transient iterations for the last time point = 2
"""


class Usage(unittest.TestCase):
    def test_counts(self):
        print("run cost from the rusage block")
        counts = spice.usage("ngspice output\n" + BLOCK)
        self.assertEqual(counts["iterations"], 4400)
        self.assertEqual(counts["points"], 1500)
        self.assertEqual(counts["rejected"], 20)
        self.assertAlmostEqual(counts["analysis_s"], 40.5)

    def test_last_block(self):
        later = BLOCK.replace("= 4400", "= 8800").replace("= 40.5", "= 81.0")
        self.assertEqual(spice.usage(BLOCK + later)["iterations"], 8800)
        self.assertEqual(spice.usage(later + BLOCK)["iterations"], 4400)

    def test_missing_or_garbled_fails(self):
        for log in ("", "Transient iterations = 4400\n", BLOCK.replace("= 1500", "= 15o0"),
                    BLOCK.replace("Rejected timepoints = 20\n", ""), BLOCK.replace("= 4400", "= 44.5")):
            with self.assertRaises(spice.SimulationError):
                spice.usage(log)


class Deck(unittest.TestCase):
    def test_usage_ends_the_control_section(self):
        print("rusage placed at the end of the control section")
        deck = "* t\nR1 a 0 1\n.control\nop\n.endc\n.end\n"
        self.assertEqual(spice.with_usage(deck), "* t\nR1 a 0 1\n.control\nop\nrusage all\n.endc\n.end\n")
        self.assertEqual(spice.with_usage(spice.with_usage(deck)), spice.with_usage(deck))
        self.assertEqual(spice.with_usage("* t\nR1 a 0 1\n.op\n.end\n"), "* t\nR1 a 0 1\n.op\n.end\n")


class Record(unittest.TestCase):
    def test_rows(self):
        print("cost record rows")
        with tempfile.TemporaryDirectory() as top:
            saved = os.environ.get("SIGNOFF_DIR")
            os.environ["SIGNOFF_DIR"] = top
            try:
                spice.record(Path(top) / "settle", "settle", 12.345, BLOCK)
                spice.record(Path(top), "levels", 0.5, "no usage here\n")
            finally:
                if saved is None:
                    del os.environ["SIGNOFF_DIR"]
                else:
                    os.environ["SIGNOFF_DIR"] = saved
            lines = (Path(top) / spice.RECORD).read_text().splitlines()
        self.assertEqual(lines[0] + "\n", spice.RECORD_HEADER)
        self.assertEqual(lines[1], "settle/settle,12.35,40.50,1500,20,4400")
        self.assertEqual(lines[2], "levels,0.50,,,,")


if __name__ == "__main__":
    unittest.main()


class CpuSeconds(unittest.TestCase):
    def test_waited_child_counts(self):
        print("CPU of a waited child within the bench's")
        script = ("import os\nx = 0\nfor i in range(6000000):\n    x += i\n"
                  "t = os.times()\nprint(t.user + t.system)\n")
        before = spice.cpu_seconds()
        child = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True)
        spent = spice.cpu_seconds() - before
        own = float(child.stdout)
        self.assertGreater(own, 0.2)
        self.assertGreater(spent, own - 0.02)
        self.assertLess(spent, 1.5 * own + 0.1)
