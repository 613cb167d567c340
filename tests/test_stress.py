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
FLAT = os.path.join(HERE, "cases", "stress_flat.sp")


def simulate(folder):
    """Run the known-answer deck in ngspice and return its netlist and raw file."""
    deck = os.path.join(folder, "known.sp")
    raw = os.path.join(folder, "stress_known.raw")
    with open(CASE) as source, open(deck, "w") as target:
        target.write(source.read().replace("$inputdir/", folder + "/"))
    subprocess.run(["ngspice", "-b", deck], check=True, capture_output=True, cwd=folder)
    return deck, raw


def device(path, model, nets):
    return stress.Device(path, model, nets)


class KnownAnswers(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="stress_")
        deck, raw = simulate(cls.folder)
        subckts, top, _, _ = stress.parse_netlist(deck)
        cls.devices = stress.flatten(subckts, top)
        cls.fuses = stress.array_fuses(cls.devices)
        cls.waves = stress.read_raw(raw)
        cls.table = stress.device_table(cls.devices, cls.waves, cls.fuses)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def volts(self, path):
        group, volts, _ = self.table[path]
        self.assertEqual(group, "fuse")
        return volts

    def test_device_and_fuse_count(self):
        self.assertEqual(len(self.devices), 8 * 16 * 4 + 2)
        self.assertEqual(len(self.fuses), 256)
        self.assertIn("xdut.xcol7.xr15.xfblb", self.fuses)

    def test_replica_fuse_is_an_ordinary_device(self):
        group, volts, _ = self.table["xdut.xreplica"]
        self.assertEqual(group, "lv")
        self.assertAlmostEqual(volts, 0.7, delta=0.005)

    def test_lv_peak_and_time(self):
        group, volts, time = self.table["xdut.xlv"]
        self.assertEqual(group, "lv")
        self.assertAlmostEqual(volts, 1.25, delta=0.005)
        self.assertAlmostEqual(time, 6e-9, delta=0.11e-9)

    def test_gate_above_node_below_inversion_reads_the_junction(self):
        # FG at 2.2 V over a node at 1.8 V: 0.4 V of oxide, 1.8 V of junction
        self.assertAlmostEqual(self.volts("xdut.xcol0.xr5.xfbl"), 1.8, delta=0.005)
        self.assertAlmostEqual(self.volts("xdut.xcol0.xr5.xfblb"), 1.9, delta=0.005)

    def test_gate_low_over_high_node_reads_full_voltage(self):
        # FG at 0 V over a fuse node at 1.8 V: the gate overlap sees 1.8 V
        self.assertAlmostEqual(self.volts("xdut.xcol0.xr0.xfbl"), 1.8, delta=0.005)
        self.assertAlmostEqual(self.volts("xdut.xcol0.xr0.xfblb"), 0.9, delta=0.005)

    def test_gate_high_over_grounded_node(self):
        self.assertAlmostEqual(self.volts("xdut.xcol0.xr1.xfbl"), 3.6, delta=0.005)
        self.assertAlmostEqual(self.volts("xdut.xcol0.xr3.xfblb"), 3.0, delta=0.005)

    def test_oxide_alone(self):
        self.assertAlmostEqual(self.volts("xdut.xcol0.xr3.xfbl"), 2.0, delta=0.005)
        self.assertAlmostEqual(self.volts("xdut.xcol0.xr4.xfbl"), 0.5, delta=0.005)

    def test_junction_alone(self):
        # gate 3.6 V over 3.2 V, and gate 1.8 V under 3.6 V
        self.assertAlmostEqual(self.volts("xdut.xcol0.xr1.xfblb"), 3.2, delta=0.005)
        self.assertAlmostEqual(self.volts("xdut.xcol0.xr2.xfbl"), 3.6, delta=0.005)
        self.assertAlmostEqual(self.volts("xdut.xcol0.xr2.xfblb"), 1.8, delta=0.005)

    def test_gate_below_body_counts(self):
        # gate at -1.0 V over a node at -0.6 V: only the gate-to-body voltage is 1.0 V
        self.assertAlmostEqual(self.volts("xdut.xcol0.xr6.xfbl"), 1.0, delta=0.005)
        self.assertAlmostEqual(self.volts("xdut.xcol0.xr6.xfblb"), 1.5, delta=0.005)

    def test_unpinned_fuse_follows_its_bitline(self):
        # column 1's row 2 node sits at BL (1.8 V) under FG at 1.8 V
        self.assertAlmostEqual(self.volts("xdut.xcol1.xr2.xfbl"), 1.8, delta=0.01)

    def test_hv_select(self):
        group, volts, _ = self.table["xdut.xcol0.xr1.xsblb"]
        self.assertEqual(group, "hv")
        self.assertAlmostEqual(volts, 3.2, delta=0.005)

    def test_worst_of_each_group(self):
        worst = stress.measure(self.devices, self.waves, self.fuses)
        self.assertAlmostEqual(worst["fuse"][0], 3.6, delta=0.005)
        self.assertAlmostEqual(worst["lv"][0], 1.25, delta=0.005)
        self.assertAlmostEqual(worst["hv"][0], 3.6, delta=0.005)

    def test_exempt_fuses_are_left_out(self):
        exempt = {"xdut.xcol0.xr1.xfbl", "xdut.xcol0.xr1.xfblb", "xdut.xcol0.xr2.xfbl",
                  "xdut.xcol0.xr3.xfblb"}
        worst = stress.measure(self.devices, self.waves, self.fuses, exempt)
        table = stress.device_table(self.devices, self.waves, self.fuses, exempt)
        self.assertTrue(exempt.isdisjoint(table))
        # next come row 6 of the other columns, FG at -1.0 V over nodes that follow BL to 1.8 V
        self.assertAlmostEqual(worst["fuse"][0], 2.8, delta=0.01)
        self.assertEqual(worst["fuse"][1].split(".")[2:], ["xr6", "xfbl"])

    def test_without_fuses_every_device_is_ordinary(self):
        table = stress.device_table(self.devices, self.waves)
        self.assertEqual(table["xdut.xcol0.xr5.xfbl"][0], "lv")
        self.assertAlmostEqual(table["xdut.xcol0.xr5.xfbl"][1], 2.2, delta=0.005)


class FuseRule(unittest.TestCase):
    def check(self, gate, node, body, expected):
        volts = stress.fuse_stress(np.array([gate]), np.array([node]), np.array([node]), np.array([body]))
        self.assertAlmostEqual(float(volts[0]), expected, places=6)

    def test_cases(self):
        self.check(2.2, 1.8, 0.0, 1.8)
        self.check(0.0, 1.8, 0.0, 1.8)
        self.check(3.6, 0.0, 0.0, 3.6)
        self.check(-0.9, -0.2, 0.0, 0.9)
        self.check(0.4, 0.0, 0.0, 0.4)


class FindingFuses(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        subckts, top, cls.resistors, _ = stress.parse_netlist(CASE)
        cls.devices = stress.flatten(subckts, top)
        cls.fuses = stress.array_fuses(cls.devices)

    def test_one_fuse_missing_or_extra_fails(self):
        fewer = [item for item in self.devices if item.path != "xdut.xcol3.xr9.xfbl"]
        with self.assertRaises(stress.StressError):
            stress.array_fuses(fewer)
        extra = self.devices + [device("xdut.xextra", "sg13_lv_nmos", ["n", "xdut.fg3", "n", "0"])]
        with self.assertRaises(stress.StressError):
            stress.array_fuses(extra)

    def test_fuse_needs_drain_on_source_and_a_row_gate(self):
        odd = [device("xdut.xa", "sg13_lv_nmos", ["n", "xdut.fg3", "m", "0"]),
               device("xdut.xb", "sg13_lv_nmos", ["n", "xdut.fgen", "n", "0"]),
               device("xdut.xc", "sg13_lv_pmos", ["n", "xdut.fg3", "n", "0"]),
               device("xdut.xd", "sg13_hv_nmos", ["n", "xdut.fg3", "n", "0"])]
        self.assertEqual(stress.array_fuses(odd, expected=0), set())

    def test_breakdown_resistors_pick_fuses_by_net(self):
        resistors = [stress.Resistor("rbreak0", ("xdut.xcol2.xr5.fbl", "xdut.fg5")),
                     stress.Resistor("rbreak1", ("xdut.fg5", "xdut.xcol6.xr5.fblb")),
                     stress.Resistor("rold0", ("xdut.xcol1.xr4.fbl", "xdut.fg4"))]
        broken = stress.broken_fuses(self.devices, self.fuses, resistors)
        self.assertEqual(broken, {"xdut.xcol2.xr5.xfbl", "xdut.xcol6.xr5.xfblb"})

    def test_breakdown_resistor_on_a_stray_node_fails(self):
        resistors = [stress.Resistor("rbreak0", ("xdut.xcol2.xr5_fbl", "xdut.fg5"))]
        with self.assertRaises(stress.StressError):
            stress.broken_fuses(self.devices, self.fuses, resistors)

    def test_no_breakdown_resistor_fails(self):
        resistors = [stress.Resistor("rold0", ("xdut.xcol1.xr4.fbl", "xdut.fg4"))]
        with self.assertRaises(stress.StressError):
            stress.broken_fuses(self.devices, self.fuses, resistors)


class FlatColumn(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        subckts, top, cls.resistors, _ = stress.parse_netlist(FLAT)
        cls.devices = stress.flatten(subckts, top)

    def test_devices_and_nets(self):
        self.assertEqual(len(self.devices), 2 * 16 + 1)
        paths = {item.path: item for item in self.devices}
        self.assertEqual(paths["xdut.xcol1.m9"].nets,
                         ["xdut.xcol1.xr2_fbl", "xdut.fg2", "xdut.xcol1.xr2_fbl", "0"])
        self.assertEqual(paths["xdut.xcol0.x15"].model, "sg13_lv_nmos")

    def test_fuses_found_by_net(self):
        fuses = stress.array_fuses(self.devices, expected=16)
        self.assertIn("xdut.xcol1.m9", fuses)
        self.assertNotIn("xdut.xreplica", fuses)
        with self.assertRaises(stress.StressError):
            stress.array_fuses(self.devices)

    def test_breakdown_by_extracted_name(self):
        fuses = stress.array_fuses(self.devices, expected=16)
        broken = stress.broken_fuses(self.devices, fuses, self.resistors)
        self.assertEqual(broken, {"xdut.xcol0.m9", "xdut.xcol1.x11"})


class Carrying(unittest.TestCase):
    def waves(self, drop_first, drop_second):
        time = np.array([0.0, 1e-9, 2e-9, 3e-9])
        return {"time": time, "fg": np.zeros(4),
                "a": np.array([0.0, drop_first, 0.0, 0.0]),
                "b": np.array([0.0, 0.0, 0.0, drop_second])}

    def test_count_in_both_orders(self):
        resistors = [stress.Resistor("rbreak0", ("a", "fg")), stress.Resistor("rold0", ("fg", "b"))]
        self.assertEqual(stress.carrying(resistors, self.waves(0.2, 0.0), 0.0), 1)
        self.assertEqual(stress.carrying(resistors, self.waves(0.0, 0.2), 0.0), 1)
        self.assertEqual(stress.carrying(resistors, self.waves(0.2, -3.5), 0.0), 2)
        self.assertEqual(stress.carrying(resistors, self.waves(0.01, 0.0), 0.0), 0)

    def test_window_leaves_out_what_comes_before(self):
        resistors = [stress.Resistor("rbreak0", ("a", "fg"))]
        self.assertEqual(stress.carrying(resistors, self.waves(0.2, 0.0), 1.5e-9), 0)
        with self.assertRaises(stress.StressError):
            stress.carrying(resistors, self.waves(0.2, 0.0), 5e-9)

    def test_node_missing_fails(self):
        resistors = [stress.Resistor("rbreak0", ("absent", "fg"))]
        with self.assertRaises(stress.StressError):
            stress.carrying(resistors, self.waves(0.2, 0.0), 0.0)


class WorstPicking(unittest.TestCase):
    devices = [
        device("xdut.xfirst", "sg13_hv_nmos", ["a", "b", "0", "0"]),
        device("xdut.xsecond", "sg13_hv_nmos", ["c", "d", "0", "0"]),
    ]

    def waves(self, first, second):
        time = np.array([0.0, 1e-9, 2e-9])
        return {"time": time, "a": np.array(first), "b": np.zeros(3),
                "c": np.array(second), "d": np.zeros(3)}

    def test_both_orders(self):
        low, high = [0.0, 3.0, 0.0], [0.0, 0.0, 3.4]
        one = stress.measure(self.devices, self.waves(low, high))["hv"]
        two = stress.measure(self.devices, self.waves(high, low))["hv"]
        self.assertEqual((one[1], one[0]), ("xdut.xsecond", 3.4))
        self.assertEqual((two[1], two[0]), ("xdut.xfirst", 3.4))
        self.assertEqual(one[2], 2e-9)

    def test_negative_swing_counts(self):
        worst = stress.measure(self.devices, self.waves([0.0, -3.5, 0.0], [0.0, 3.0, 0.0]))["hv"]
        self.assertEqual(worst[:2], (3.5, "xdut.xfirst"))


class Window(unittest.TestCase):
    devices = [device("xdut.xm", "sg13_lv_nmos", ["a", "0", "0", "0"])]
    waves = {"time": np.array([0.0, 1e-9, 2e-9, 3e-9]), "a": np.array([0.0, 1.5, 1.0, 0.5])}

    def test_start_and_end(self):
        self.assertEqual(stress.measure(self.devices, self.waves)["lv"][:2], (1.5, "xdut.xm"))
        self.assertEqual(stress.measure(self.devices, self.waves, start=2e-9)["lv"][0], 1.0)
        self.assertEqual(stress.measure(self.devices, self.waves, end=1e-9)["lv"][0], 0.0)
        self.assertEqual(stress.measure(self.devices, self.waves, start=2.5e-9, end=3.5e-9)["lv"][0], 0.5)

    def test_empty_window_fails(self):
        with self.assertRaises(stress.StressError):
            stress.measure(self.devices, self.waves, start=5e-9)
        with self.assertRaises(stress.StressError):
            stress.measure(self.devices, self.waves, start=1.2e-9, end=1.8e-9)

    def test_spice_numbers(self):
        self.assertAlmostEqual(stress.spice_number("35n"), 35e-9)
        self.assertAlmostEqual(stress.spice_number("1.5u"), 1.5e-6)
        self.assertAlmostEqual(stress.spice_number("2meg"), 2e6)
        self.assertAlmostEqual(stress.spice_number("100k"), 1e5)
        self.assertAlmostEqual(stress.spice_number("1e-9"), 1e-9)
        with self.assertRaises(stress.StressError):
            stress.spice_number("{t_power}")
        with self.assertRaises(stress.StressError):
            stress.moment({}, "t_pgm_up")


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
        devices = [device("xdut.xm", "sg13_lv_nmos", ["absent", "0", "0", "0"])]
        waves = {"time": np.array([0.0, 1e-9])}
        with self.assertRaises(stress.StressError):
            stress.measure(devices, waves)

    def test_unknown_subcircuit(self):
        deck = self.write("unknown.sp", "title\nxdut a b mystery\n.end\n")
        subckts, top, _, _ = stress.parse_netlist(deck)
        with self.assertRaises(stress.StressError):
            stress.flatten(subckts, top)

    def test_port_count_mismatch(self):
        deck = self.write("ports.sp", "title\n.subckt blk a b\nxm a b 0 0 sg13_lv_nmos\n.ends\n"
                                      "xdut n1 blk\n.end\n")
        subckts, top, _, _ = stress.parse_netlist(deck)
        with self.assertRaises(stress.StressError):
            stress.flatten(subckts, top)

    def test_run_folder_without_waveforms_fails(self):
        shutil.copy(CASE, os.path.join(self.folder, "run.sp"))
        self.assertNotEqual(stress.main(["program", "--dir", self.folder]), 0)

    def test_deck_without_windows_fails(self):
        deck, raw = simulate(self.folder)
        shutil.copy(deck, os.path.join(self.folder, "run.sp"))
        shutil.copy(raw, os.path.join(self.folder, "program.raw"))
        with open(os.path.join(self.folder, "run.sp"), "a") as handle:
            handle.write("rbreak0 xdut.xcol0.xr5.fbl xdut.fg5 100k\n")
        self.assertNotEqual(stress.main(["program", "--dir", self.folder]), 0)

    def test_no_run_folder_fails(self):
        os.environ.pop("SIGNOFF_DIR", None)
        self.assertNotEqual(stress.main(["program"]), 0)


if __name__ == "__main__":
    unittest.main()
