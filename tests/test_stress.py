import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import stress  # noqa: E402

CASE = os.path.join(HERE, "cases", "stress_known.sp")


def simulate(folder):
    """Run the known-answer deck in ngspice and return its netlist and raw file."""
    deck = os.path.join(folder, "known.sp")
    raw = os.path.join(folder, "stress_known.raw")
    with open(CASE) as source, open(deck, "w") as target:
        target.write(source.read().replace("$inputdir/", folder + "/"))
    subprocess.run(["ngspice", "-b", deck], check=True, capture_output=True, cwd=folder)
    return deck, raw


class KnownAnswers(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="stress_")
        deck, raw = simulate(cls.folder)
        subckts, top, _ = stress.parse_netlist(deck)
        cls.devices = stress.flatten(subckts, top)
        cls.waves = stress.read_raw(raw)
        cls.table = stress.device_table(cls.devices, cls.waves, "tt")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def volts(self, path):
        return self.table[path][1]

    def test_device_count(self):
        self.assertEqual(len(self.devices), 25)

    def test_lv_peak_and_time(self):
        group, volts, time = self.table["xdut.xlv"]
        self.assertEqual(group, "lv")
        self.assertAlmostEqual(volts, 1.25, delta=0.005)
        self.assertAlmostEqual(time, 6e-9, delta=0.11e-9)

    def test_gate_low_over_high_node_reads_full_voltage(self):
        # FG at 0 V over a fuse node at 1.8 V: the gate overlap sees 1.8 V
        self.assertAlmostEqual(self.volts("xdut.xr0.xfbl"), 1.8, delta=0.005)
        self.assertAlmostEqual(self.volts("xdut.xr0.xfblb"), 0.9, delta=0.005)

    def test_inverted_channel_shields_the_body(self):
        self.assertAlmostEqual(self.volts("xdut.xr1.xfbl"), 1.8, delta=0.005)

    def test_threshold_rises_with_body_bias(self):
        # 0.5 V of gate drive inverts the channel at 0 V source-to-body but not at 1.8 V
        self.assertAlmostEqual(self.volts("xdut.xr4.xfbl"), 0.5, delta=0.005)
        self.assertAlmostEqual(self.volts("xdut.xr5.xfbl"), 2.3, delta=0.005)

    def test_oxide_alone(self):
        # gate 3.0 V over nodes at 1.0 V and 0 V, channel inverted, so only the oxide counts
        self.assertAlmostEqual(self.volts("xdut.xr3.xfbl"), 2.0, delta=0.005)
        self.assertAlmostEqual(self.volts("xdut.xr3.xfblb"), 3.0, delta=0.005)

    def test_channel_not_inverted_sees_the_body(self):
        self.assertAlmostEqual(self.volts("xdut.xr1.xfblb"), 3.6, delta=0.005)

    def test_swapped_gate_and_node(self):
        # gate 3.6 V over node 1.8 V reads 1.8 V; gate 1.8 V under node 3.6 V reads the 3.6 V junction
        self.assertAlmostEqual(self.volts("xdut.xr1.xfbl"), 1.8, delta=0.005)
        self.assertAlmostEqual(self.volts("xdut.xr2.xfbl"), 3.6, delta=0.005)

    def test_hv_select(self):
        group, volts, _ = self.table["xdut.xr1.xsblb"]
        self.assertEqual(group, "hv")
        self.assertAlmostEqual(volts, 3.2, delta=0.005)

    def test_worst_of_each_group(self):
        worst = stress.measure(self.devices, self.waves, "tt")
        self.assertAlmostEqual(worst["fuse"][0], 3.6, delta=0.005)
        self.assertAlmostEqual(worst["lv"][0], 1.25, delta=0.005)
        self.assertAlmostEqual(worst["hv"][0], 3.6, delta=0.005)

    def test_threshold_follows_the_corner(self):
        # 0.5 V of gate drive at 1.8 V source-to-body inverts the channel at ff_hot only,
        # so there the 1.8 V junction is the worst and at tt the 2.3 V gate-to-body
        table = stress.device_table(self.devices, self.waves, "ff_hot")
        self.assertAlmostEqual(table["xdut.xr5.xfbl"][1], 1.8, delta=0.005)
        self.assertAlmostEqual(self.volts("xdut.xr5.xfbl"), 2.3, delta=0.005)

    def test_unknown_corner_fails(self):
        with self.assertRaises(stress.StressError):
            stress.device_table(self.devices, self.waves, "nokit_corner")

    def test_exempt_fuses_are_left_out(self):
        exempt = {"xdut.xr1.xfblb", "xdut.xr2.xfbl", "xdut.xr3.xfblb", "xdut.xr5.xfbl"}
        worst = stress.measure(self.devices, self.waves, "tt", exempt)
        self.assertAlmostEqual(worst["fuse"][0], 2.0, delta=0.005)


class WorstPicking(unittest.TestCase):
    devices = [
        ("xdut.xfirst", "hv", "otp_ls", ["a", "b", "0", "0"]),
        ("xdut.xsecond", "hv", "otp_ls", ["c", "d", "0", "0"]),
    ]

    def waves(self, first, second):
        time = np.array([0.0, 1e-9, 2e-9])
        return {"time": time, "a": np.array(first), "b": np.zeros(3),
                "c": np.array(second), "d": np.zeros(3)}

    def test_both_orders(self):
        low, high = [0.0, 3.0, 0.0], [0.0, 0.0, 3.4]
        one = stress.measure(self.devices, self.waves(low, high), "tt")["hv"]
        two = stress.measure(self.devices, self.waves(high, low), "tt")["hv"]
        self.assertEqual((one[1], one[0]), ("xdut.xsecond", 3.4))
        self.assertEqual((two[1], two[0]), ("xdut.xfirst", 3.4))
        self.assertEqual(one[2], 2e-9)

    def test_negative_swing_counts(self):
        worst = stress.measure(self.devices, self.waves([0.0, -3.5, 0.0], [0.0, 3.0, 0.0]), "tt")["hv"]
        self.assertEqual(worst[:2], (3.5, "xdut.xfirst"))


class Window(unittest.TestCase):
    devices = [("xdut.xm", "lv", "block", ["a", "0", "0", "0"])]
    waves = {"time": np.array([0.0, 1e-9, 2e-9, 3e-9]), "a": np.array([0.0, 1.5, 1.0, 0.5])}

    def test_start_leaves_out_what_comes_before(self):
        self.assertEqual(stress.measure(self.devices, self.waves, "tt")["lv"][:2], (1.5, "xdut.xm"))
        self.assertEqual(stress.measure(self.devices, self.waves, "tt", (), 2e-9)["lv"][0], 1.0)

    def test_start_after_the_run_fails(self):
        with self.assertRaises(stress.StressError):
            stress.measure(self.devices, self.waves, "tt", (), 5e-9)

    def test_spice_numbers(self):
        self.assertAlmostEqual(stress.spice_number("35n"), 35e-9)
        self.assertAlmostEqual(stress.spice_number("1.5u"), 1.5e-6)
        self.assertAlmostEqual(stress.spice_number("2meg"), 2e6)
        self.assertAlmostEqual(stress.spice_number("100k"), 1e5)
        self.assertAlmostEqual(stress.spice_number("1e-9"), 1e-9)
        with self.assertRaises(stress.StressError):
            stress.spice_number("{t_power}")
        with self.assertRaises(stress.StressError):
            stress.program_start({})


class BrokenFuses(unittest.TestCase):
    def test_word_picks_sides(self):
        broken = stress.broken_fuses({"prog_row": "5", "prog_word": "165"})
        self.assertIn("xdut.xcol0.xr5.xfbl", broken)
        self.assertIn("xdut.xcol1.xr5.xfblb", broken)
        self.assertIn("xdut.xcol7.xr5.xfbl", broken)
        self.assertEqual(len(broken), 8)

    def test_missing_or_bad_parameters_fail(self):
        with self.assertRaises(stress.StressError):
            stress.broken_fuses({"prog_row": "5"})
        with self.assertRaises(stress.StressError):
            stress.broken_fuses({"prog_row": "5", "prog_word": "word"})
        with self.assertRaises(stress.StressError):
            stress.broken_fuses({"prog_row": "16", "prog_word": "1"})


class BadInputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="stress_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text, mode="w"):
        path = os.path.join(self.folder, name)
        with open(path, mode) as handle:
            handle.write(text)
        return path

    def test_missing_raw_file(self):
        with self.assertRaises(stress.StressError):
            stress.read_raw(os.path.join(self.folder, "absent.raw"))

    def test_truncated_binary(self):
        deck, raw = simulate(self.folder)
        with open(raw, "rb") as handle:
            data = handle.read()
        short = self.write("short.raw", data[:-100], "wb")
        with self.assertRaises(stress.StressError):
            stress.read_raw(short)

    def test_garbled_header(self):
        path = self.write("garbled.raw", "Title: x\nNo. Variables: two\nNo. Points: 3\nBinary:\n")
        with self.assertRaises(stress.StressError):
            stress.read_raw(path)

    def test_node_missing_from_waveforms(self):
        devices = [("xdut.xm", "lv", "block", ["absent", "0", "0", "0"])]
        waves = {"time": np.array([0.0, 1e-9])}
        with self.assertRaises(stress.StressError):
            stress.measure(devices, waves, "tt")

    def test_unknown_subcircuit(self):
        deck = self.write("unknown.sp", "title\nxdut a b mystery\n.end\n")
        subckts, top, _ = stress.parse_netlist(deck)
        with self.assertRaises(stress.StressError):
            stress.flatten(subckts, top)

    def test_port_count_mismatch(self):
        deck = self.write("ports.sp", "title\n.subckt blk a b\nxm a b 0 0 sg13_lv_nmos\n.ends\n"
                                      "xdut n1 blk\n.end\n")
        subckts, top, _ = stress.parse_netlist(deck)
        with self.assertRaises(stress.StressError):
            stress.flatten(subckts, top)

    def test_run_folder_without_waveforms_fails(self):
        shutil.copy(CASE, os.path.join(self.folder, "run.sp"))
        self.assertNotEqual(stress.main(["program", "--dir", self.folder, "--corner", "tt"]), 0)
        self.assertNotEqual(stress.main(["supply", "--dir", self.folder, "--corner", "tt"]), 0)

    def test_no_run_folder_fails(self):
        os.environ.pop("SIGNOFF_DIR", None)
        self.assertNotEqual(stress.main(["program", "--corner", "tt"]), 0)

    def test_no_corner_fails(self):
        os.environ.pop("SIGNOFF_CORNER", None)
        self.assertNotEqual(stress.main(["program", "--dir", self.folder]), 0)


if __name__ == "__main__":
    unittest.main()
