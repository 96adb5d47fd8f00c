"""Cost record of the ngspice runs"""

import os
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


class Run(unittest.TestCase):
    # A stand-in for ngspice that prints a value in two writes with a message between them, as ngspice's
    # block-buffered output and unbuffered messages can do.
    FAKE = """#!/bin/sh
printf 'leak = -5.33'
printf 'Note: Starting dynamic gmin stepping\\n' >&2
printf '59e-04\\n'
printf 'Total iterations = 10\\n'
"""

    def test_a_message_never_splits_a_printed_value(self):
        print("a value printed around a message")
        with tempfile.TemporaryDirectory() as top:
            fake = Path(top) / "fake_ngspice"
            fake.write_text(self.FAKE)
            fake.chmod(0o755)
            saved = spice.NGSPICE, os.environ.get("SIGNOFF_DIR")
            spice.NGSPICE, os.environ["SIGNOFF_DIR"] = str(fake), top
            try:
                log = spice.run("* deck\n.control\n.endc\n.end\n", Path(top) / "run", "leak")
            finally:
                spice.NGSPICE = saved[0]
                if saved[1] is None:
                    del os.environ["SIGNOFF_DIR"]
                else:
                    os.environ["SIGNOFF_DIR"] = saved[1]
            self.assertIn("leak = -5.3359e-04\n", log)
            self.assertTrue(log.rstrip().endswith("Note: Starting dynamic gmin stepping"))
            self.assertFalse((Path(top) / "run" / "leak.messages").exists())


if __name__ == "__main__":
    unittest.main()
