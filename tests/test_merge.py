"""Finger merging of the extracted pumps"""

import unittest

from layout import merge


class MergeTest(unittest.TestCase):
    def test_reversed_finger_joins_with_areas_exchanged(self):
        lines = ["X1 out gate tail vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0",
                 "X2 tail gate out vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=5u l=1u pre_layout=0",
                 "Cw1 out vss 1e-15"]
        text, count = merge.merge(lines)
        self.assertEqual(count, 1)
        self.assertEqual(text[1], "Cw1 out vss 1e-15")
        device = text[0].split()
        self.assertEqual(device[1:6], ["out", "gate", "tail", "vss", "sg13_lv_nmos"])
        sizes = dict(item.split("=") for item in device[6:])
        self.assertEqual(sizes["w"], "10u")
        self.assertEqual(sizes["ng"], "2")
        # out is X1's drain and X2's source
        self.assertEqual(sizes["ad"], "5p")
        self.assertEqual(sizes["as"], "5p")
        self.assertEqual(sizes["pd"], "14u")
        self.assertEqual(sizes["ps"], "14u")

    def test_unequal_areas_follow_their_net(self):
        lines = ["X1 b g a vss sg13_lv_nmos ad=1p pd=1u as=7p ps=7u w=1u l=1u",
                 "X2 a g b vss sg13_lv_nmos ad=1p pd=1u as=7p ps=7u w=1u l=1u"]
        sizes = dict(item.split("=") for item in merge.merge(lines)[0][0].split()[6:])
        # a carries X1's source and X2's drain, b the other two
        self.assertEqual(merge.merge(lines)[0][0].split()[1:4], ["a", "g", "b"])
        self.assertEqual((sizes["ad"], sizes["as"]), ("8p", "8p"))
        lines = ["X1 b g a vss sg13_lv_nmos ad=1p pd=1u as=7p ps=7u w=1u l=1u",
                 "X2 b g a vss sg13_lv_nmos ad=1p pd=1u as=7p ps=7u w=1u l=1u"]
        sizes = dict(item.split("=") for item in merge.merge(lines)[0][0].split()[6:])
        self.assertEqual((sizes["ad"], sizes["as"]), ("14p", "2p"))

    def test_different_gate_length_or_bulk_stay_apart(self):
        lines = ["X1 d g s vss sg13_lv_nmos w=1u l=1u",
                 "X2 d g s vss sg13_lv_nmos w=1u l=2u",
                 "X3 d g2 s vss sg13_lv_nmos w=1u l=1u",
                 "X4 d g s vdd sg13_lv_pmos w=1u l=1u"]
        self.assertEqual(merge.merge(lines)[1], 4)

    def test_shorted_dummy_is_dropped(self):
        lines = ["X1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=1u",
                 "X2 out vdd vdd vdd sg13_lv_pmos w=1u l=1u"]
        text, count = merge.merge(lines)
        self.assertEqual(count, 1)
        self.assertEqual(text[0].split()[:2], ["X2", "out"])

    def test_floating_net_is_dropped_with_its_capacitors(self):
        lines = [".subckt cell a b vss",
                 "X1 a b vss rppd l=2u w=0.5u",
                 "X2 a body b vss sg13_lv_nmos w=1u l=1u",
                 "Cw1 body a 1e-16",
                 "Cw2 island a 2e-16",
                 "Cw3 island vss 3e-16",
                 "Rfloat0 island 0 1e15",
                 "Rfloat1 body 0 1e15",
                 ".ends cell"]
        kept, count = merge.islands(lines)
        self.assertEqual(count, 1)
        self.assertEqual([line.split()[0] for line in kept],
                         [".subckt", "X1", "X2", "Cw1", "Rfloat1", ".ends"])

    def test_garbled_parameter_fails(self):
        with self.assertRaises(merge.MergeError):
            merge.merge(["X1 d g s vss sg13_lv_nmos w=1q l=1u"])
        with self.assertRaises(merge.MergeError):
            merge.merge(["X1 d g s vss sg13_lv_nmos w=1u"])
        with self.assertRaises(merge.MergeError):
            merge.merge(["X1 d g s vss sg13_lv_nmos w=1u l=1u stray"])


if __name__ == "__main__":
    unittest.main()
