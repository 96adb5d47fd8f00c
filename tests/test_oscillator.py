"""Oscillator bench deck"""

import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from nitka import oscillator
from nitka.measure import MeasureError


class Levels:
    vcm = 0.61


def build(**choices):
    arguments = dict(title="test", feed="bias", band=0, vint=0.6, vprop=0.6, driver="buffer", enable=1.2,
                     start="ic", wires={"vint": "20f", "vprop": "20f"}, vprop_meter="wire and oscillator",
                     aux=False)
    arguments.update(choices)
    return oscillator.deck(1.2, "op", **arguments)


def lines(deck, first):
    return [line for line in deck.splitlines() if line.split()[:1] == [first]]


class Deck(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        paths = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            paths[name] = str(Path(folder.name) / f"{name.lower()}.spice")
            Path(paths[name]).write_text("* stand-in\n")
        patch = mock.patch.dict(os.environ, paths)
        patch.start()
        self.addCleanup(patch.stop)
        self.paths = paths

    def test_mirror_feeds_ibias_and_vvar_from_a_source(self):
        print("mirror feed")
        deck = build(feed="mirror", vvar=0.84123, aux=True)
        self.assertEqual(lines(deck, "Vvvar"), ["Vvvar vvar 0 0.8412"])
        self.assertEqual(lines(deck, "Iref"), ["Iref aux ref_gate 100u"])
        self.assertEqual(lines(deck, "Xosc")[0].split()[9], "ibias")
        self.assertEqual(lines(deck, "Xbias"), [])

    def test_bias_feeds_ivco_with_its_other_outputs_into_diodes(self):
        print("bias feeds")
        deck = build(feed="bias")
        self.assertEqual(lines(deck, "Xbias")[0].split()[1:6], ["vdd", "ivco", "icpp", "icpi", "iout"])
        self.assertEqual(len(lines(deck, "XLcpp") + lines(deck, "XLcpi") + lines(deck, "XLout")), 3)
        self.assertEqual(lines(deck, "Xosc")[0].split()[9], "ivco")
        self.assertEqual(lines(deck, "Vvvar") + lines(deck, "Vivco"), [])

        metered = build(feed="metered bias")
        self.assertEqual(lines(metered, "Xbias")[0].split()[1:6], ["vdd", "ivco_meter", "vdd", "vdd", "vdd"])
        self.assertEqual(lines(metered, "Vivco"), ["Vivco ivco ivco_meter 0"])
        self.assertEqual(lines(metered, "Xosc")[0].split()[9], "ivco")

    def test_feed_and_vvar_must_agree(self):
        print("feed and vvar")
        for choices in ({"feed": "mirror"}, {"feed": "bias", "vvar": 0.8}, {"feed": "metered bias", "vvar": 0.8},
                        {"feed": "reference"}):
            with self.subTest(choices=choices), self.assertRaises(ValueError):
                build(**choices)

    def test_vprop_ammeter_reads_the_oscillator_alone_or_with_its_wire(self):
        print("vprop ammeter")
        alone = build(vprop_meter="oscillator")
        self.assertEqual(lines(alone, "Xw_vprop"), ["Xw_vprop vprop_source 0 cparasitic c=20f"])
        self.assertEqual(lines(alone, "Vammeter"), ["Vammeter vprop_source vprop 0"])
        wired = build(vprop_meter="wire and oscillator")
        self.assertEqual(lines(wired, "Xw_vprop"), ["Xw_vprop vprop 0 cparasitic c=20f"])
        bare = build(vprop_meter=None, wires={"vint": "15f", "vprop": "15f", "vvar": "30f"})
        self.assertEqual(lines(bare, "Vvprop"), ["Vvprop vprop 0 0.6"])
        self.assertEqual(lines(bare, "Vammeter"), [])
        self.assertEqual(lines(bare, "Xw_vvar"), ["Xw_vvar vvar 0 cparasitic c=30f"])
        with self.assertRaises(ValueError):
            build(vprop_meter="source")
        with self.assertRaises(ValueError):
            build(wires={"vbias": "20f"})

    def test_aux_carries_the_loads_and_the_enable_inverter(self):
        print("aux supply")
        deck = build(aux=True, driver="inverter", enable=0)
        self.assertEqual(lines(deck, "Vaux"), ["Vaux aux 0 1.2"])
        self.assertEqual(lines(deck, "XLdp")[0].split()[3:5], ["aux", "aux"])
        self.assertEqual(lines(deck, "XPen")[0].split()[1:5], ["en", "en_drive", "aux", "aux"])
        self.assertNotIn("sg13g2_stdcell", deck)
        own = build(aux=False, driver="buffer")
        self.assertEqual(lines(own, "Vaux"), [])
        self.assertEqual(lines(own, "XLdp")[0].split()[3:5], ["vdd", "vdd"])
        self.assertEqual(lines(own, "Xen"), ["Xen en en_drive vdd 0 sg13g2_buf_2"])
        self.assertIn(".include sg13g2_stdcell.spice", own)
        with self.assertRaises(ValueError):
            build(driver="nand")

    def test_kick_or_initial_condition(self):
        print("tank start")
        kicked = build(start="kick")
        self.assertEqual(len(lines(kicked, "Ikick")), 1)
        self.assertEqual(lines(kicked, ".ic"), [])
        held = build(start="ic")
        self.assertEqual(lines(held, ".ic"), [".ic v(xosc.outp)=0.05 v(xosc.outn)=-0.05"])
        self.assertEqual(lines(held, "Ikick"), [])
        with self.assertRaises(ValueError):
            build(start="noise")

    def test_control_section_or_none(self):
        print("control section")
        deck = build()
        self.assertTrue(deck.endswith(".control\nset wr_singlescale\nset wr_vecnames\nop\n.endc\n.end\n"))
        arguments = dict(title="test", feed="bias", band=0, vint=0.6, vprop=0.6, driver="buffer", enable=1.2,
                         start="ic", wires={}, vprop_meter=None, aux=False)
        bare = oscillator.deck(1.2, None, **arguments)
        self.assertNotIn(".control", bare)
        self.assertEqual(bare, oscillator.deck(1.2, "op", **arguments).replace(
            ".control\nset wr_singlescale\nset wr_vecnames\nop\n.endc\n", ""))

    def test_header_and_supply(self):
        print("header and supply")
        deck = build(header="/corner/header_125.spice", supply="{vdd}", aux=True)
        self.assertIn(".include /corner/header_125.spice\n", deck)
        self.assertIn(f".include {self.paths['SIGNOFF_NETLIST']}\n", deck)
        self.assertNotIn(self.paths["SIGNOFF_HEADER"], deck)
        self.assertEqual(lines(deck, "Vdd") + lines(deck, "Vaux"), ["Vdd vdd 0 {vdd}", "Vaux aux 0 {vdd}"])
        self.assertIn(f".include {self.paths['SIGNOFF_HEADER']}\n", build())

    def test_bias_fed_defaults(self):
        print("bias-fed deck")
        deck = oscillator.bias_fed(1.2, Levels(), "op", band=5)
        self.assertEqual(lines(deck, "Vvprop"), ["Vvprop vprop_source 0 0.61"])
        self.assertEqual(lines(deck, "Ven"), ["Ven en_drive 0 1.2"])
        self.assertEqual(lines(deck, "Xosc")[0].split()[9], "ivco")
        self.assertIn(".options method=trap klu\n", deck)


class Parts(unittest.TestCase):
    def test_band_bits(self):
        print("band bits")
        self.assertEqual(oscillator.band_sources(5, 1.2).splitlines(),
                         ["Vb0 b0 0 1.2", "Vb1 b1 0 0", "Vb2 b2 0 1.2", "Vb3 b3 0 0", "Vb4 b4 0 0"])
        self.assertEqual(oscillator.band_alters(18, 1.2),
                         ["alter vb0 dc=0", "alter vb1 dc=1.2", "alter vb2 dc=0", "alter vb3 dc=0",
                          "alter vb4 dc=1.2"])

    def test_transient_line(self):
        self.assertEqual(oscillator.transient(4e-9), "tran 4.0000e-12 4.0000e-09 0 4.0000e-12")
        self.assertEqual(oscillator.transient(2.2e-9, 8e-12), "tran 8.0000e-12 2.2000e-09 0 8.0000e-12")


class TankFrequency(unittest.TestCase):
    def write(self, folder, tank):
        time = np.arange(0, 4e-9, 4e-12)
        path = Path(folder) / "tank.txt"
        rows = [f"{t:.6e} {v / 2:.6e} {-v / 2:.6e}" for t, v in zip(time, tank(time))]
        path.write_text("time v(xosc.outp) v(xosc.outn)\n" + "\n".join(rows) + "\n")
        return path

    def test_known_frequency(self):
        print("tank frequency")
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, lambda t: 0.8 * np.sin(2 * np.pi * 5.2e9 * t + 0.3))
            self.assertAlmostEqual(oscillator.tank_frequency(path, 1e-9) / 5.2e9, 1.0, delta=1e-4)

    def test_dead_tank_or_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, lambda t: 0.8 * np.exp(-t / 0.3e-9) * np.sin(2 * np.pi * 5.2e9 * t))
            with self.assertRaises(MeasureError):
                oscillator.tank_frequency(path, 1e-9)
            with self.assertRaises(MeasureError):
                oscillator.tank_frequency(Path(folder) / "none.txt", 1e-9)


if __name__ == "__main__":
    unittest.main()
