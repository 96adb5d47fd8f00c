"""Cost record of the ngspice runs"""

import os
import re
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


START = """* Intermediate Transient Solution
* Circuit: * closed loop on transistors
* Recorded at simulation time: 4e-12
.ic v(vdd) = 1.2
.ic v(vint) = 0.5874
.ic v(xtop.bias) = 0.61234567
.ic v(xtop.xbias.tap3) = 0.149803
.ic v(xtop.out) = -1.5e-07
"""

DECK = """* closed loop
Vdd vdd 0 1.2
Xtop vdd out vint 0 top
.ic v(vint)=0.5874
.end
"""


class Nodeset(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / spice.START
        path.write_text(text)
        return path

    def test_free_nodes_only(self):
        print("nodeset of the nodes that the deck leaves free")
        lines = spice.nodeset(self.write(START), DECK, re.compile(r"\.xbias\.tap\d+$"))
        self.assertEqual(lines, ".nodeset v(xtop.bias)=0.612346 v(xtop.out)=-1.5e-07")
        self.assertIn("v(xtop.xbias.tap3)=0.149803", spice.nodeset(self.write(START), DECK))

    def test_long_lists_wrap(self):
        text = "".join(f".ic v(n{index}) = {index * 0.1:g}\n" for index in range(20))
        lines = spice.nodeset(self.write(text), DECK).splitlines()
        self.assertEqual([len(line.split()) - 1 for line in lines], [8, 8, 4])
        self.assertTrue(all(line.startswith(".nodeset v(") for line in lines))
        self.assertIn("v(n19)=1.9", lines[-1])

    def test_missing_garbled_or_empty_fails(self):
        for text in (START.replace("= 0.61234567", "= 0.6l2"), START.replace(".ic v(xtop.bias)", ".ic xtop.bias"),
                     "* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n"):
            with self.assertRaises(spice.SimulationError):
                spice.nodeset(self.write(text), DECK)
        with self.assertRaises(spice.SimulationError):
            spice.nodeset(Path(tempfile.gettempdir()) / "no_such_start.ic", DECK)


class Fallback(unittest.TestCase):
    def attempts(self, deck, failures):
        """Options lines of the decks that run_any_solver tries, with the first failures failing."""
        tried = []

        def fake(attempt, folder, name):
            tried.append(re.search(r"^\.options.*$", attempt, re.M).group(0))
            if len(tried) <= len(failures):
                Path(folder, f"{name}.log").write_text(failures[len(tried) - 1])
                raise spice.SimulationError(f"{name}: failed")
            return "log"

        original = spice.run
        spice.run = fake
        try:
            with tempfile.TemporaryDirectory() as folder:
                try:
                    spice.run_any_solver(deck, folder, "run")
                except spice.SimulationError:
                    tried.append("raised")
        finally:
            spice.run = original
        return tried

    def test_order(self):
        print("operating point retried with gmin stepping, then on the default solver")
        deck = "* t\n.options method=trap klu minbreak=1e-13 gminsteps=0\n.tran 1p 1n\n.end\n"
        no_point = "Error: The operating point could not be simulated successfully.\n"
        self.assertEqual(self.attempts(deck, [no_point, no_point]),
                         [".options method=trap klu minbreak=1e-13 gminsteps=0",
                          ".options method=trap klu minbreak=1e-13", ".options method=trap minbreak=1e-13"])
        self.assertEqual(self.attempts(deck, [no_point]), [".options method=trap klu minbreak=1e-13 gminsteps=0",
                                                           ".options method=trap klu minbreak=1e-13"])
        self.assertEqual(self.attempts(deck.replace(" gminsteps=0", ""), [no_point]),
                         [".options method=trap klu minbreak=1e-13", ".options method=trap minbreak=1e-13"])

    def test_other_failures_and_the_last_attempt_raise(self):
        deck = "* t\n.options method=trap klu gminsteps=0\n.tran 1p 1n\n.end\n"
        no_point = "Error: The operating point could not be simulated successfully.\n"
        self.assertEqual(self.attempts(deck, ["Error: timestep too small\n"]),
                         [".options method=trap klu gminsteps=0", "raised"])
        self.assertEqual(self.attempts(deck, [no_point] * 3)[-1], "raised")


if __name__ == "__main__":
    unittest.main()
