import importlib.util
import json
import math
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import otp_model  # noqa: E402
import read_all  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def flat_parameters(current_a=1e-6, window_s=10e-9, bitline_f=25e-15, sense_f=25e-15, offset_sigma_v=5e-3,
                    per_ohm=False):
    """A column with a fuse current that does not depend on voltage, and a stiff isolation gate."""
    vdd = 1.2
    resistances = [100e3, 200e3, 500e3, 1e6, 2e6, 4e6]
    bitline = [0.0, 0.4, 0.8, 1.2]
    select = [0.0, 0.6, 1.2]
    iso = [0.0, 0.3, 0.6, 0.9, 1.2]
    conductance = 1e-3
    fuse = [[[0.4 / r if per_ohm else current_a for _ in bitline] for _ in select] for r in resistances]
    return otp_model.Parameters(
        corner="test", vdd=vdd, temp_c=27.0, resistances_ohm=resistances,
        bitline_grid_v=bitline, select_grid_v=select, fuse_current_a=fuse,
        unbroken_current_a=[[0.0] * len(bitline) for _ in select],
        idle_current_a=[0.0] * len(bitline), idle_unbroken_current_a=[0.0] * len(bitline),
        iso_grid_v=iso, iso_current_a=[[conductance * (s - b) for b in iso] for s in iso],
        iso_current_blb_a=[[conductance * (s - b) for b in iso] for s in iso],
        cap_grid_v=[0.0, 1.2], bitline_cap_f=[bitline_f, bitline_f], sense_cap_f=[sense_f, sense_f],
        coupling=0.0, time_s=[0.0, 100e-9], select_line_v=[vdd, vdd], t_preb_s=20e-9, t_se_s=20e-9 + window_s,
        fg_ohm=0.0, idle_rows=15, select_sigma_v=0.0, offset_mean_v=0.0, offset_sigma_v=offset_sigma_v,
        noise_v=0.5e-3, imbalance0_v=0.075, imbalance1_v=0.075,
        repeat_shift0_v=0.0, repeat_shift1_v=0.0)


class Equations(unittest.TestCase):
    def test_ramp_known_answer(self):
        self.assertAlmostEqual(otp_model.ramp_voltage(1e-6, 10e-9, 50e-15), 0.2, places=9)

    def test_constant_current_into_bitline(self):
        # 1 uA for 10 ns into 25 fF + 25 fF moves the sense node 0.2 V
        dv = otp_model.bitline_differential(flat_parameters(), 500e3)
        self.assertAlmostEqual(dv, 0.2, delta=0.004)
        self.assertGreater(dv, 0)

    def test_capacitance_scales(self):
        small = otp_model.bitline_differential(flat_parameters(sense_f=5e-15), 500e3)
        self.assertAlmostEqual(small, 1e-6 * 10e-9 / 30e-15, delta=0.006)

    def test_coupling_reduces_differential(self):
        parameters = flat_parameters()
        parameters.coupling = 0.1
        self.assertAlmostEqual(otp_model.bitline_differential(parameters, 500e3), 0.2 * 0.9, delta=0.006)

    def test_fg_rise_reduces_current(self):
        parameters = flat_parameters(per_ohm=True)
        plain = otp_model.bitline_differential(parameters, 100e3)
        parameters.fuse_current_a = [[[0.4 / r * b / 1.2 for b in parameters.bitline_grid_v]
                                      for _ in parameters.select_grid_v] for r in parameters.resistances_ohm]
        parameters.fg_ohm = 10e3
        self.assertLess(otp_model.bitline_differential(parameters, 100e3), plain)

    def test_error_rate_rises_with_resistance(self):
        parameters = flat_parameters(per_ohm=True, offset_sigma_v=30e-3)
        rates = otp_model.read_error_rate(parameters, [100e3, 500e3, 1e6, 2e6])
        self.assertTrue(all(low < high for low, high in zip(rates, rates[1:])), rates)
        # dV(2M) = 0.2 uA x 10 ns / 50 fF = 40 mV against about 30 mV of sigma
        self.assertAlmostEqual(rates[-1], otp_model.normal_tail(0.040 / math.hypot(0.030, 0.0005)), delta=0.01)

    def test_offset_sign_picks_the_side(self):
        parameters = flat_parameters(per_ohm=True, offset_sigma_v=30e-3)
        parameters.offset_mean_v = 0.02
        bl = otp_model.read_error_rate(parameters, 2e6, side="bl")
        blb = otp_model.read_error_rate(parameters, 2e6, side="blb")
        self.assertGreater(bl, blb)

    def test_flags(self):
        parameters = flat_parameters(per_ohm=True)
        self.assertLess(otp_model.false_flag_rate(parameters, 200e3), 1e-6)
        self.assertLess(otp_model.missed_flag_rate(parameters, 2e6), 1e-6)
        self.assertAlmostEqual(otp_model.flag_rate(parameters, 2e6) + otp_model.missed_flag_rate(parameters, 2e6), 1)

    def test_flag_at_threshold_is_half(self):
        # dV equal to the imbalance leaves the opposing read on a coin toss
        parameters = flat_parameters(per_ohm=True)
        threshold = 0.4 / (0.075 * 50e-15 / 10e-9)
        self.assertAlmostEqual(otp_model.flag_rate(parameters, threshold), 0.5, delta=0.05)

    def test_repeated_read_moves_the_threshold(self):
        # both margin reads follow a read of the row, so dV plus the shift meets the imbalance
        parameters = flat_parameters(per_ohm=True)
        parameters.repeat_shift0_v = parameters.repeat_shift1_v = 0.015
        threshold = 0.4 / ((0.075 - 0.015) * 50e-15 / 10e-9)
        self.assertAlmostEqual(otp_model.flag_rate(parameters, threshold), 0.5, delta=0.05)
        self.assertLess(otp_model.flag_rate(parameters, 0.4 / (0.075 * 50e-15 / 10e-9)), 0.01)
        self.assertAlmostEqual(otp_model.threshold_ohm(parameters), threshold, delta=0.05 * threshold)

    def test_normal_tail(self):
        self.assertAlmostEqual(otp_model.normal_tail(0.0), 0.5)
        self.assertAlmostEqual(otp_model.normal_tail(3.0), 1.3499e-3, places=6)


class Loading(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name

    def test_round_trip(self):
        path = self.write(json.dumps({"parameters": otp_model.to_dict(flat_parameters())}))
        self.assertEqual(otp_model.load(path).corner, "test")

    def test_missing_file(self):
        with self.assertRaises(otp_model.ModelError):
            otp_model.load("/nonexistent/model.json")

    def test_garbled_file(self):
        with self.assertRaises(otp_model.ModelError):
            otp_model.load(self.write('{"parameters": {"vdd": 1.2,'))

    def test_incomplete_file(self):
        data = otp_model.to_dict(flat_parameters())
        del data["fg_ohm"]
        with self.assertRaises(otp_model.ModelError):
            otp_model.load(self.write(json.dumps(data)))

    def test_wrong_shape(self):
        data = otp_model.to_dict(flat_parameters())
        data["sense_cap_f"] = [1e-15]
        with self.assertRaises(otp_model.ModelError):
            otp_model.load(self.write(json.dumps(data)))

    def test_text_in_a_table(self):
        data = otp_model.to_dict(flat_parameters())
        data["idle_current_a"][1] = "n/a"
        with self.assertRaises(otp_model.ModelError):
            otp_model.load(self.write(json.dumps(data)))


class Measurements(unittest.TestCase):
    def test_worst_error_both_orders(self):
        self.assertAlmostEqual(bench.worst_error_pct([110, 95], [100, 100]), 10)
        self.assertAlmostEqual(bench.worst_error_pct([95, 110], [100, 100]), 10)
        self.assertAlmostEqual(bench.worst_error_pct([80, 100], [100, 100]), 20)

    def test_worst_error_rejects_bad_input(self):
        with self.assertRaises(bench.BenchError):
            bench.worst_error_pct([1.0], [0.0])
        with self.assertRaises(bench.BenchError):
            bench.worst_error_pct([1.0, 2.0], [1.0])
        with self.assertRaises(bench.BenchError):
            bench.worst_error_pct([float("nan")], [1.0])

    def test_crossing(self):
        times = [0.0, 1.0, 2.0, 3.0]
        volts = [0.0, 1.0, 0.0, 1.0]
        self.assertAlmostEqual(bench.crossing(times, volts, 0.25), 0.25)
        self.assertAlmostEqual(bench.crossing(times, volts, 0.25, rising=False), 1.75)
        self.assertAlmostEqual(bench.crossing(times, volts, 0.25, after=1.0), 2.25)
        with self.assertRaises(bench.BenchError):
            bench.crossing(times, volts, 2.0)

    def test_ramp_capacitance(self):
        # 2 uA out of 40 fF falls 50 mV/ns
        times = [k * 0.1e-9 for k in range(300)]
        volts = [1.2 - 2e-6 * t / 40e-15 for t in times]
        mids, caps = bench.ramp_capacitance(times, volts, 2e-6, 1.19, 0.05)
        self.assertTrue(all(abs(c - 40e-15) < 0.2e-15 for c in caps))
        self.assertLess(mids[0], mids[-1])

    def test_kick_imbalance(self):
        times = [k * 0.1e-9 for k in range(100)]
        kick = [1.2 if t < 3e-9 else 0.0 for t in times]
        kicked = [1.2 if t < 3e-9 else 1.1 for t in times]
        other = [1.2 if t < 3e-9 else 1.19 for t in times]
        self.assertAlmostEqual(bench.kick_imbalance(times, kicked, other, kick, 0.0, 1e-9), 0.09, places=6)
        self.assertAlmostEqual(bench.kick_imbalance(times, other, kicked, kick, 0.0, 1e-9), -0.09, places=6)
        with self.assertRaises(bench.BenchError):
            bench.kick_imbalance(times, kicked, other, kick, 0.0, 20e-9)

    def test_table(self):
        path = pathlib.Path(tempfile.mkdtemp()) / "t.txt"
        path.write_text(" time v(a)\n 0 1\n 1 2\n 2 3\n")
        self.assertEqual(bench.table(path)["v(a)"], [1.0, 2.0, 3.0])
        path.write_text(" time v(a)\n 0 1\n 1 x\n 2 3\n")
        with self.assertRaises(bench.BenchError):
            bench.table(path)
        path.write_text(" time v(a)\n 0 1\n 1\n 2 3\n")
        with self.assertRaises(bench.BenchError):
            bench.table(path)

    def test_printed(self):
        self.assertEqual(bench.printed("a = 1.5\nb = 2\n", "a"), 1.5)
        with self.assertRaises(bench.BenchError):
            bench.printed("a = 1\na = 2\n", "a")
        with self.assertRaises(bench.BenchError):
            bench.printed("b = 1\n", "a")
        with self.assertRaises(bench.BenchError):
            bench.printed("a = \n", "a")

    def test_failed_log(self):
        path = pathlib.Path(tempfile.mkdtemp()) / "run.log"
        path.write_text("doAnalyses: TRAN:  Timestep too small\n")
        with self.assertRaises(read_all.BenchError):
            read_all.check_log(path)

    def test_grid_order(self):
        inner, outer, rows = bench.grid2([1, 2, 3, 4], [0, 1, 0, 1], [0, 0, 1, 1])
        self.assertEqual(rows, [[1, 2], [3, 4]])
        with self.assertRaises(bench.BenchError):
            bench.grid2([1, 2, 3, 4], [0, 0, 1, 1], [0, 1, 0, 1])
        with self.assertRaises(bench.BenchError):
            bench.grid2([1, 2, 3], [0, 1, 0], [0, 0, 1])

    def test_spice_number(self):
        self.assertEqual(bench.spice_number("0.6u"), 0.6e-6)
        self.assertEqual(bench.spice_number("2meg"), 2e6)
        with self.assertRaises(bench.BenchError):
            bench.spice_number("wide")

    def test_offset_sigma(self):
        devices = [{"name": "xa", "type": "sg13_lv_nmos", "area_um2": 4.0},
                   {"name": "xb", "type": "sg13_lv_pmos", "area_um2": 1.0}]
        coefficients = {"sg13_lv_nmos": 0.004, "sg13_lv_pmos": 0.002}
        bracket = "q_lo_{0} = 0\nq_hi_{0} = 1.2\n"
        first = (bracket.format("nominal") + "trip_mv_nominal = 1\n" + bracket.format("xa_up") + "trip_mv_xa_up = 11\n"
                 + bracket.format("xa_down") + "trip_mv_xa_down = -9\n")
        second = (bracket.format("nominal") + "trip_mv_nominal = 1.1\n" + bracket.format("xb_up")
                  + "trip_mv_xb_up = -4\n" + bracket.format("xb_down") + "trip_mv_xb_down = 6\n")
        mean, sigma, found = bench.offset_figures([first, second], devices, coefficients, 1.2)
        # sensitivities 1 and -0.5 against 2 mV and 2 mV of threshold sigma
        self.assertAlmostEqual(mean, 1e-3)
        self.assertAlmostEqual(found["xb"]["sensitivity"], -0.5)
        self.assertAlmostEqual(sigma, math.hypot(1 * 2e-3, 0.5 * 2e-3))
        with self.assertRaises(bench.BenchError):
            bench.offset_figures([first, second.replace("q_hi_xb_up = 1.2", "q_hi_xb_up = 0")], devices,
                                 coefficients, 1.2)
        with self.assertRaises(bench.BenchError):
            bench.offset_figures([first, second.replace("trip_mv_xb_down = 6\n", "")], devices, coefficients, 1.2)

    def test_mismatch_coefficients(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        (folder / "sg13g2_moslv_mismatch.lib").write_text(
            ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_pmos_delvto_mm  = 0.0022\n")
        (folder / "sg13g2_moshv_mismatch.lib").write_text(".param sg13g2_hv_nmos_delvto_mm  = 0.007\n")
        with self.assertRaises(bench.BenchError):
            bench.mismatch_coefficients(folder)
        (folder / "sg13g2_moshv_mismatch.lib").write_text(
            ".param sg13g2_hv_nmos_delvto_mm  = 0.007\n.param sg13g2_hv_pmos_delvto_mm  = 0.0045\n")
        self.assertEqual(bench.mismatch_coefficients(folder)["sg13_hv_nmos"], 0.007)

    def test_shifted_sense(self):
        lines, devices = bench.shifted_sense(ROOT / "cells" / "otp_sense.spice")
        names = [device["name"] for device in devices]
        self.assertIn("xinbl", names)
        self.assertIn("xnblb", names)
        self.assertTrue(any(line.startswith("vshift_xinbl shift_xinbl sbl ") for line in lines))
        pair = next(device for device in devices if device["name"] == "xinbl")
        self.assertAlmostEqual(pair["area_um2"], 2.4)

    def test_offset_deck_drives_through_isolation(self):
        lines = bench.offset_deck(1.2, [], [], 0)
        cards = [line.split() for line in lines[1:] if line.startswith(("r", "x"))]
        sources = [card for card in cards if card[0] in ("rsbl", "rsblb")]
        self.assertEqual(sorted(card[2] for card in sources), ["bl", "blb"])
        iso = [card for card in cards if card[-1] == "otp_iso"]
        self.assertEqual(len(iso), 1)
        self.assertEqual(iso[0][1:5], ["bl", "blb", "sbl", "sblb"])
        self.assertEqual(iso[0][5], "high")
        self.assertTrue(any(card[-1] == "otp_precharge" and card[1:3] == ["sbl", "sblb"] for card in cards))

    def test_column_nodes(self):
        ports = ".subckt otp_column bl blb " + " ".join(f"sl{r}" for r in range(16)) + " isob vss\n"
        devices = "".join(f"X{r} bl sl{r} net_{r}_a vss sg13_hv_nmos w=0.6u l=0.6u\n"
                          f"Y{r} net_{r}_b sl{r} blb vss sg13_hv_nmos w=0.6u l=0.6u\n" for r in range(16))
        devices = devices.replace("Y", "X")
        iso = "X90 bl isob net_s vwell sg13_hv_pmos w=2u l=0.45u\nX91 blb isob net_sb vwell sg13_hv_pmos w=2u l=0.45u\n"
        path = pathlib.Path(tempfile.mkdtemp()) / "column.spice"
        path.write_text(ports + devices + iso + ".ends\n")
        names = bench.column_nodes(path)
        self.assertEqual(names["xr3_fbl"], "net_3_a")
        self.assertEqual(names["xr3_fblb"], "net_3_b")
        self.assertEqual(names["sblb"], "net_sb")
        renamed = bench.rename_nodes(["rfuse xcol.xr3_fblb fg3 100k", "save v(xcol.sbl) v(sbl)"], ("xcol",), names)
        self.assertEqual(renamed, ["rfuse xcol.net_3_b fg3 100k", "save v(xcol.net_s) v(sbl)"])
        path.write_text(ports + devices.replace("X15 bl sl15", "X15 bl sl14") + iso + ".ends\n")
        with self.assertRaises(bench.BenchError):
            bench.column_nodes(path)

if __name__ == "__main__":
    unittest.main()
