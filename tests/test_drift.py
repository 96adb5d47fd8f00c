"""Decks of the drift bench"""

import importlib.util
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("drift_bench", ROOT / "benches" / "drift.py")
drift = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drift)


class Decks(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        paths = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            paths[name] = str(self.folder / f"{name.lower()}.spice")
        Path(paths["SIGNOFF_HEADER"]).write_text(".lib cornerMOSlv.lib mos_ss\n.temp 27\n.param vdd=1.14\n")
        Path(paths["SIGNOFF_NETLIST"]).write_text("* cells\n")
        patch = mock.patch.dict(os.environ, paths)
        patch.start()
        self.addCleanup(patch.stop)

    def test_header_at_each_temperature(self):
        print("drift headers at -40 and 125 C")
        for temperature in (-40, 125):
            text = drift.header(self.folder, temperature).read_text()
            self.assertIn(f"\n.temp {temperature}\n", text)
            self.assertNotIn(".temp 27", text)
            self.assertIn(".lib cornerMOSlv.lib mos_ss", text)

    def test_deck_for_a_session(self):
        print("drift deck loaded once a temperature")
        deck = drift.deck(drift.header(self.folder, 125), 1.14, 125)
        self.assertTrue(deck.startswith("* oscillator drift bench at 125 C\n"))
        self.assertNotIn(".control", deck)
        self.assertIn("header_125.spice", deck)
        self.assertIn("Vvint vint 0 0.5700\n", deck)
        self.assertIn("Vivco ivco ivco_meter 0\n", deck)
        self.assertEqual([drift.circuit_name(temperature) for temperature in (-40, 27)], ["osc_tm40", "osc_t27"])


if __name__ == "__main__":
    unittest.main()
