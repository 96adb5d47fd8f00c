"""Cost record of the ngspice runs"""

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from nitka import measure, spice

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


class Failure(unittest.TestCase):
    def test_errors(self):
        print("lines that void a run")
        self.assertIsNone(spice.failure("Circuit: * t\nNo. of Data Rows : 80\n"))
        self.assertEqual(spice.failure("ok\nError: no such vector a\n"), "Error: no such vector a")
        self.assertIsNotNone(spice.failure("doAnalyses: TRAN:  Timestep too small\n"))
        self.assertIsNotNone(spice.failure("Warning: source stepping failed!\n"))

    def test_pause(self):
        print("a pause that the run asked for")
        paused = "1 : condition met: stop  when time > 5e-09\ntran simulation interrupted\n"
        self.assertIsNone(spice.failure(paused, paused=True))
        self.assertIsNotNone(spice.failure(paused))
        self.assertIsNotNone(spice.failure("tran simulation interrupted\n", paused=True))


class UsageDelta(unittest.TestCase):
    def test_counts_between_blocks(self):
        print("cost of the runs between two rusage blocks")
        before = spice.usage(BLOCK)
        after = spice.usage(BLOCK.replace("= 4400", "= 6400").replace("= 1500", "= 2100")
                            .replace("= 40.5", "= 61.0"))
        delta = spice.usage_delta(before, after)
        self.assertEqual((delta["iterations"], delta["points"], delta["rejected"]), (2000, 600, 0))
        self.assertAlmostEqual(delta["analysis_s"], 20.5)
        self.assertEqual(spice.usage_delta({}, before)["points"], 1500)

    def test_counts_that_go_down_fail(self):
        before = spice.usage(BLOCK)
        with self.assertRaises(spice.SimulationError):
            spice.usage_delta(before, spice.usage(BLOCK.replace("= 1500", "= 1400")))


RC = """* rc charged through 1 kohm
V1 in 0 PWL(0 0 1e-9 1 1 1)
R1 in out 1k
C1 out 0 1n
.end
"""


class Session(unittest.TestCase):
    def test_paused_run_carried_on_in_children(self):
        print("a paused run carried on twice from one state")
        with tempfile.TemporaryDirectory() as top:
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": top}):
                folder = Path(top)
                session = spice.Session(folder)
                session.commands("init", ["set wr_singlescale", "set wr_vecnames"])
                with self.assertRaises(spice.SimulationError):
                    session.load("* with control\nR1 a 0 1\n.control\nop\n.endc\n.end\n", "control")
                session.load(RC, "rc")
                session.run("charge", ["save v(out)", "stop when time > 1e-6", "tran 10n 3u 0 10n"], paused=True)
                ends = {}
                for name, source in (("held", "0 0 1e-9 1 1 1"), ("dropped", "0 0 1e-9 1 2e-6 1 2.001e-6 0")):
                    session.fork(name, ["delete all", f"alter @v1[pwl] = [ {source} ]", "resume",
                                        f"wrdata {folder / name}.txt v(out)"])
                    time, wave = measure.read_wrdata(folder / f"{name}.txt")
                    self.assertAlmostEqual(time[-1], 3e-6, delta=1e-12)
                    self.assertAlmostEqual(float(np.interp(1e-6, time, wave["v(out)"])), 1 - np.exp(-1), delta=2e-3)
                    ends[name] = wave["v(out)"][-1]
                with self.assertRaises(spice.SimulationError):
                    session.fork("broken", ["alter @vnone[pwl] = [ 0 0 1 0 ]", "resume"])
                rows = (folder / spice.RECORD).read_text().splitlines()

        # held charges on, dropped discharges from 2 us
        self.assertAlmostEqual(ends["held"], 1 - np.exp(-3), delta=2e-3)
        self.assertAlmostEqual(ends["dropped"], (1 - np.exp(-2)) * np.exp(-1), delta=2e-3)
        points = {row.split(",")[0]: int(row.split(",")[3]) for row in rows[1:]}
        self.assertGreater(points["charge"], 90)
        self.assertLess(points["held"], 2 * points["charge"] + 20)
        self.assertGreater(points["held"], points["charge"])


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
