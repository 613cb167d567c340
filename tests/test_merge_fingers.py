import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import merge_fingers  # noqa: E402

NETLIST = """* test, extracted by Magic
.subckt blk a y vdd vss
X0 y a vss vss sg13_hv_nmos ad=0.2p pd=1u as=0.1p ps=0.5u w=1u l=0.6u pre_layout=0
X1 vss a y vss sg13_hv_nmos ad=0.1p pd=0.5u as=0.2p ps=1u w=1u l=0.6u pre_layout=0
X2 y a vss vss sg13_hv_nmos ad=0.3p pd=1.5u as=0.3p ps=1.5u w=1u l=0.6u pre_layout=0
X3 y a vdd vdd sg13_hv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.6u pre_layout=0
X4 y y vss vss sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.6u pre_layout=0
X5 y a vss vss sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.6u pre_layout=0
C0 y vss 1.5f
.ends blk
"""


def instances(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


class Merge(unittest.TestCase):
    def test_parallel_fingers_become_one(self):
        out, before, after = merge_fingers.merge(NETLIST.splitlines(keepends=True))
        self.assertEqual((before, after), (6, 4))
        merged = instances(out)["X0"]
        self.assertIn("m=3", merged)
        # the mean junction area and perimeter, so that m times each is the fingers' total
        self.assertIn("ad=2e-13", merged)
        self.assertIn("ps=1e-06", merged)

    def test_other_devices_and_lines_are_kept(self):
        out, _, _ = merge_fingers.merge(NETLIST.splitlines(keepends=True))
        found = instances(out)
        self.assertEqual(sorted(found), ["X0", "X3", "X4", "X5"])
        for name in ("X3", "X4", "X5"):
            self.assertNotIn("m=", found[name])
        self.assertIn("C0 y vss 1.5f\n", out)
        self.assertEqual(out[1], ".subckt blk a y vdd vss\n")

    def test_existing_multiplier_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(["X0 y a vss vss sg13_hv_nmos w=1u l=0.6u m=2\n"])

    def test_garbled_value_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(["X0 y a vss vss sg13_hv_nmos ad=abc w=1u l=0.6u\n",
                                 "X1 y a vss vss sg13_hv_nmos ad=0.1p w=1u l=0.6u\n"])

    def test_missing_or_empty_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "out.spice")
            self.assertEqual(merge_fingers.main([os.path.join(folder, "none.spice"), target]), 1)
            empty = os.path.join(folder, "empty.spice")
            open(empty, "w").close()
            self.assertEqual(merge_fingers.main([empty, target]), 1)


if __name__ == "__main__":
    unittest.main()
