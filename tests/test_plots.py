import io
import json
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import plots  # noqa: E402
import sheet  # noqa: E402
from sheet import SheetError  # noqa: E402

LIMITS = """
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 105

[[spec]]
name = "read_access"
figure = "read.t_access_ns"
max = 30
unit = "ns"
about = "access"

[[spec]]
name = "bitline_differential"
figure = "read.dv_min_mv"
min = 100
unit = "mV"
about = "differential"

[[spec]]
name = "read_energy"
figure = "read.energy_pj"
max = 4
unit = "pJ"
corners = ["tt"]
reason = "typical only"
about = "energy"
"""

CONFIG = """
include = "signoff/small.limits.toml"

[[spec]]
name = "sense_offset"
figure = "offset.vos_mv"
max = 8
unit = "mV"
samples = 40
statistic = "sigma"
about = "offset"

[[spec]]
name = "margin_column_flags_weak"
figure = "margin_column.missed_2m"
max = 0
unit = "bits"
samples = 8
about = "missed under mismatch"

[[spec]]
name = "margin_fuses_live"
figure = "margin.fuses_live"
min = 8
max = 8
unit = "fuses"
about = "live fuses"
"""

HEADER = "row,where,value,unit,netlist\n"

READ_LOG = """Circuit: * otp128 read
rise2               =  6.500000e-08
fall2               =  8.700000e-08
se2                 =  7.600000e-08
t_access_ns = 14.45
dv_min_mv = 133.6
t_sl_ns = 2.9
Note: Simulation executed from .control section
"""


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def table_rows(lines):
    """Markdown table lines as {first field's row name: fields}."""
    rows = {}
    for line in lines[2:]:
        fields = [field.strip() for field in line.strip("|").split("|")]
        rows[fields[0].split(":")[0]] = fields
    return rows


class Folder(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp(prefix="sheet_")
        write(os.path.join(self.root, "signoff", "small.limits.toml"), LIMITS)
        write(os.path.join(self.root, "signoff", "small.toml"), CONFIG)
        self.config = sheet.load_config(os.path.join(self.root, "signoff", "small.toml"), root=self.root)

    def tearDown(self):
        shutil.rmtree(self.root)

    def run_folder(self, name, values, report=None):
        folder = os.path.join(self.root, name)
        write(os.path.join(folder, "spec", "values.csv"), values)
        if report is not None:
            write(os.path.join(folder, "report.json"), json.dumps(report))
        return folder


def report(name, statuses):
    items = [{"name": row, "status": status, "text": ""} for row, status in statuses.items()]
    return {"name": name, "verdict": "FAIL", "checks": {"spec": {"items": items}}}


class Table(Folder):
    def table(self, runs, pending=()):
        return table_rows(sheet.spec_table(self.config, self.config.rows, runs, list(pending)))

    def test_known_row_lands_in_its_cell(self):
        folder = self.run_folder("run", HEADER + "read_access,ss_cold,14.45,ns,schematic\n")
        rows = self.table([sheet.Run(folder)])
        header = ["Row", "Limit", "Unit", "tt", "ss_cold", "ff_hot", "Source", "Run", "Status"]
        access = rows["read_access"]
        self.assertEqual(access[header.index("ss_cold")], "14.45")
        self.assertEqual(access[header.index("tt")], sheet.NOT_RUN)
        self.assertEqual(access[header.index("ff_hot")], sheet.NOT_RUN)
        self.assertEqual(access[header.index("Limit")], "at most 30")
        self.assertEqual(access[header.index("Source")], "schematic")
        self.assertEqual(access[header.index("Run")], "1")
        self.assertEqual(access[header.index("Status")], "not signed off")

    def test_row_that_did_not_run_says_so(self):
        folder = self.run_folder("run", HEADER + "read_access,tt,9.3,ns,schematic\n")
        rows = self.table([sheet.Run(folder)])
        self.assertEqual(rows["bitline_differential"][3:6], [sheet.NOT_RUN] * 3)
        self.assertEqual(rows["read_energy"][3:6], [sheet.NOT_RUN, sheet.NOT_A_CORNER, sheet.NOT_A_CORNER])
        for fields in rows.values():
            self.assertNotIn("", fields[3:])

    def test_extracted_column_is_named(self):
        folder = self.run_folder("run", HEADER + "read_access,tt,9.3,ns,schematic\n")
        write(os.path.join(folder, "spec", "read", "tt", "cells.spice"),
              "* The cells of bench read\n* otp_column, extracted by Magic\n.subckt otp_column bl blb\n")
        rows = self.table([sheet.Run(folder)])
        self.assertEqual(rows["read_access"][6], "extracted column")
        self.assertEqual(sheet.source_of(folder, "column", "tt", "layout"), "extracted")
        self.assertEqual(sheet.source_of(folder, "read", "ss_cold", "schematic"), "schematic")
        self.assertEqual(sheet.source_of(folder, "model", "tt", "schematic"), "model")

    def test_status_comes_from_the_report(self):
        values = HEADER + "read_access,tt,31.5,ns,schematic\nbitline_differential,tt,133.6,mV,schematic\n"
        folder = self.run_folder("run", values, report("small", {"read_access": "fail",
                                                                 "bitline_differential": "pass"}))
        rows = self.table([sheet.Run(folder)])
        self.assertEqual(rows["bitline_differential"][-1], "met")
        self.assertEqual(rows["read_access"][-1], "not met")
        rows = self.table([sheet.Run(folder)], [("small:spec:read_*", "too slow")])
        self.assertEqual(rows["read_access"][-1], "not met, pending")

    def test_worst_of_several_in_both_orders(self):
        for first, second in ((120.0, 104.0), (104.0, 120.0)):
            values = HEADER + f"bitline_differential,tt,{first},mV,schematic\nbitline_differential,tt,{second},mV,schematic\n"
            rows = self.table([sheet.Run(self.run_folder(f"run{first}", values))])
            self.assertEqual(rows["bitline_differential"][3], "104.0 (worst of 2)")
        for first, second in ((9.5, 14.2), (14.2, 9.5)):
            values = HEADER + f"read_access,tt,{first},ns,schematic\nread_access,tt,{second},ns,schematic\n"
            rows = self.table([sheet.Run(self.run_folder(f"access{first}", values))])
            self.assertEqual(rows["read_access"][3], "14.20 (worst of 2)")

    def test_mismatch_samples(self):
        values = HEADER + "".join(f"sense_offset,tt_sample_{n},{v},mV,schematic\n" for n, v in ((1, 2.5), (2, -6.1), (3, 4.0)))
        values += "margin_column_flags_weak,tt_sample_1,0,bits,schematic\nmargin_column_flags_weak,tt_sample_2,1,bits,schematic\n"
        rows = self.table([sheet.Run(self.run_folder("samples", values))])
        self.assertEqual(rows["sense_offset"][3], "3 samples, -6.100 to 4.000")
        self.assertEqual(rows["margin_column_flags_weak"][3], "1 (worst of 2 samples)")
        self.assertEqual(rows["sense_offset"][4], sheet.NOT_A_CORNER)

    def test_statistic_and_spaced_samples_as_signoff_writes_them(self):
        values = HEADER + "sense_offset,\"tt, sigma of 40 samples\",3.8309,mV,schematic\n"
        values += "margin_column_flags_weak,tt sample 1,0,bits,schematic\nmargin_column_flags_weak,tt sample 2,2,bits,schematic\n"
        rows = self.table([sheet.Run(self.run_folder("statistic", values))])
        self.assertEqual(rows["sense_offset"][3], "3.831 (sigma of 40 samples)")
        self.assertEqual(rows["margin_column_flags_weak"][3], "2 (worst of 2 samples)")
        self.assertEqual(sheet.place_of("tt, sigma of 40 samples", self.config), ("tt", "tt_sample_1", "sigma of 40 samples"))
        self.assertEqual(sheet.place_of("tt sample 7", self.config), ("tt", "tt_sample_7", None))
        self.assertEqual(sheet.place_of("nokit, sigma of 40 samples", self.config), (None, None, None))

    def test_stretch_verdict_from_the_report_notes(self):
        met = {"checks": {"spec": {"items": [], "notes": ["stretch row read_access_stretch, met on the schematic: 14.4 ns"]}}}
        missed = {"checks": {"spec": {"items": [], "notes": ["stretch row read_access_stretch, missed: 24.1 ns"]}}}
        self.assertEqual(sheet.spec_status(met), {"read_access_stretch": "stretch, met"})
        self.assertEqual(sheet.spec_status(missed), {"read_access_stretch": "stretch, not met"})

    def test_samples_beside_a_plain_value_fail(self):
        values = HEADER + "sense_offset,tt,3.8,mV,schematic\nsense_offset,tt_sample_1,2.5,mV,schematic\n"
        with self.assertRaises(SheetError):
            self.table([sheet.Run(self.run_folder("mixed", values))])

    def test_corner_of_a_place(self):
        self.assertEqual(sheet.corner_of("tt", self.config), "tt")
        self.assertEqual(sheet.corner_of("ss_cold_sample_12", self.config), "ss_cold")
        self.assertIsNone(sheet.corner_of("tt_sample_x", self.config))
        self.assertIsNone(sheet.corner_of("sf_hot", self.config))

    def test_row_from_two_runs_fails(self):
        first = self.run_folder("one", HEADER + "read_access,tt,9.3,ns,schematic\n")
        second = self.run_folder("two", HEADER + "read_access,tt,9.4,ns,schematic\n")
        with self.assertRaises(SheetError):
            self.table([sheet.Run(first), sheet.Run(second)])

    def test_value_outside_the_row_corners(self):
        values = HEADER + "read_energy,ff_hot,5.1,pJ,schematic\n"
        judged = self.run_folder("judged", values, report("small", {"read_energy": "pass"}))
        with self.assertRaises(SheetError):
            self.table([sheet.Run(judged)])
        simulated = sheet.Run(self.run_folder("simulated", values))
        rows = self.table([simulated])
        self.assertEqual(rows["read_energy"][3:6], [sheet.NOT_RUN, sheet.NOT_A_CORNER, sheet.NOT_A_CORNER])
        self.assertEqual(sheet.outside_corners(self.config, [simulated]), [("read_energy", "ff_hot", simulated.number)])

    def test_unknown_corner_fails(self):
        folder = self.run_folder("run", HEADER + "read_access,sf_hot,9.3,ns,schematic\n")
        with self.assertRaises(SheetError):
            self.table([sheet.Run(folder)])

    def test_missing_values_fail(self):
        folder = os.path.join(self.root, "empty")
        os.makedirs(folder)
        with self.assertRaises(SheetError):
            sheet.Run(folder)
        with self.assertRaises(SheetError):
            sheet.Run(os.path.join(self.root, "absent"))

    def test_garbled_values_fail(self):
        for text in (HEADER + "read_access,tt,fast,ns,schematic\n",
                     HEADER + "read_access,tt,9.3,ns\n",
                     HEADER + "read_access,tt,nan,ns,schematic\n",
                     HEADER + "read_access,tt,9.3,ns,drawn\n",
                     "row,corner,value\nread_access,tt,9.3\n"):
            folder = self.run_folder("garbled", text)
            with self.assertRaises(SheetError, msg=text):
                sheet.Run(folder)

    def test_garbled_report_fails(self):
        folder = self.run_folder("run", HEADER)
        write(os.path.join(folder, "report.json"), "{\"name\": ")
        with self.assertRaises(SheetError):
            sheet.Run(folder)


class Values(unittest.TestCase):
    def test_format(self):
        self.assertEqual(sheet.format_value(138.43, "mV"), "138.4")
        self.assertEqual(sheet.format_value(14.449, "ns"), "14.45")
        self.assertEqual(sheet.format_value(1.8284, "mV"), "1.828")
        self.assertEqual(sheet.format_value(0.10421, "uA"), "0.104")
        self.assertEqual(sheet.format_value(32.0, "fuses"), "32")

    def test_limits(self):
        self.assertEqual(sheet.format_limit({"max": 1.32}), "at most 1.32")
        self.assertEqual(sheet.format_limit({"min": 16, "max": 16}), "exactly 16")
        self.assertEqual(sheet.format_limit({"max": 20, "stretch": True}), "at most 20, stretch")

    def test_worst_needs_a_limit(self):
        with self.assertRaises(SheetError):
            sheet.worst([1.0, 2.0], {"name": "loose"})


class Logs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="logs_")
        self.path = os.path.join(self.folder, "run.log")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_log(self):
        write(self.path, READ_LOG)
        found = sheet.parse_log(self.path, ["t_access_ns", "se2", "rise2"])
        self.assertEqual(found, {"t_access_ns": 14.45, "se2": 7.6e-08, "rise2": 6.5e-08})

    def test_missing_figure_fails(self):
        write(self.path, READ_LOG)
        with self.assertRaises(SheetError):
            sheet.parse_log(self.path, ["t_access_ns", "energy_pj"])

    def test_garbled_figure_fails(self):
        write(self.path, READ_LOG.replace("14.45", "14.4.5"))
        with self.assertRaises(SheetError):
            sheet.parse_log(self.path, ["t_access_ns"])

    def test_figure_printed_twice_differently_fails(self):
        write(self.path, READ_LOG + "t_access_ns = 15.1\n")
        with self.assertRaises(SheetError):
            sheet.parse_log(self.path, ["t_access_ns"])

    def test_missing_log_fails(self):
        with self.assertRaises(SheetError):
            sheet.parse_log(self.path, ["t_access_ns"])

    def test_read_timing_picks_the_slowest_corner(self):
        slow = READ_LOG
        fast = READ_LOG.replace("14.45", "7.2").replace("7.600000e-08", "6.900000e-08")
        for first, second in ((slow, fast), (fast, slow)):
            folder = tempfile.mkdtemp(dir=self.folder)
            write(os.path.join(folder, "spec", "read", "tt", "run.log"), first)
            write(os.path.join(folder, "spec", "read", "ff_hot", "run.log"), second)
            corner, timing = plots.read_timing([folder], ["tt", "ff_hot"])
            self.assertEqual(corner, "tt" if first is slow else "ff_hot")
            self.assertAlmostEqual(timing["access"], 14.45)
            self.assertAlmostEqual(timing["se"], 11.0)
            self.assertAlmostEqual(timing["re_width"], 22.0)
            self.assertAlmostEqual(timing["sl"], 2.9)

    def test_read_timing_without_a_corner_fails(self):
        write(os.path.join(self.folder, "spec", "read", "tt", "run.log"), READ_LOG)
        with self.assertRaises(SheetError):
            plots.read_timing([self.folder], ["tt", "ss_cold"])


class ModelRecords(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="model_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def record(self, corner, changes=None):
        keys = sheet.MODEL_KEYS
        data = {keys["corner"]: corner, keys["parameters"]: {},
                keys["resistance"]: sheet.MODEL_RESISTANCES,
                keys["model_dv"]: [300, 250, 140, 80, 45], keys["transistor_dv"]: [310, 255, 138, 78, 44]}
        data.update({keys[key]: value for key, value in (changes or {}).items()})
        write(os.path.join(self.folder, "spec", "model", corner, "model.json"), json.dumps(data))

    def test_known_record(self):
        self.record("tt")
        records = plots.model_records([self.folder], ["tt"])
        self.assertEqual(records["tt"][1][sheet.MODEL_KEYS["transistor_dv"]][2], 138)

    def test_missing_or_wrong_record_fails(self):
        with self.assertRaises(SheetError):
            plots.model_records([self.folder], ["tt"])
        self.record("tt", {"corner": "ff_hot"})
        with self.assertRaises(SheetError):
            plots.model_records([self.folder], ["tt"])
        self.record("tt", {"transistor_dv": [1, 2]})
        with self.assertRaises(SheetError):
            plots.model_records([self.folder], ["tt"])
        write(os.path.join(self.folder, "spec", "model", "tt", "model.json"), "{")
        with self.assertRaises(SheetError):
            plots.model_records([self.folder], ["tt"])


class StandIn:
    """A linear stand-in with the model's interface, for drawing only."""

    class ModelError(Exception):
        pass

    def load(self, path):
        if not os.path.isfile(path):
            raise self.ModelError("no such file")
        return {"scale": 7e4}

    def bitline_differential(self, parameters, r_ohm):
        return [parameters["scale"] / r for r in r_ohm]

    def read_error_rate(self, parameters, r_ohm):
        return [min(1.0, r / 1e8) for r in r_ohm]

    def flag_rate(self, parameters, r_ohm):
        return [min(1.0, r / 2e6) for r in r_ohm]


class Drawing(ModelRecords):
    def test_every_plot_is_written(self):
        self.record("tt")
        write(os.path.join(self.folder, "spec", "read", "tt", "run.log"), READ_LOG)
        write(os.path.join(self.folder, "spec", "margin", "tt", "run.log"), "gap_500k_mv = 43.9\ngap_2m_mv = 38.2\n")
        write(os.path.join(self.folder, "spec", "imbalance", "tt", "run.log"), "imb_min_mv = 89.8\nimb_max_mv = 91.6\n")
        out = os.path.join(self.folder, "out")
        os.makedirs(out)
        plt = plots.pyplot()
        model = StandIn()
        records = plots.model_records([self.folder], ["tt"])
        with redirect_stdout(io.StringIO()):
            plots.plot_program_timing(plt, out)
            plots.plot_read_timing(plt, *plots.read_timing([self.folder], ["tt"]), out)
            plots.plot_margin(plt, records, [self.folder], ["tt"], out)
            plots.plot_dv(plt, model, records, out)
            plots.plot_rates(plt, model, records, out)
        for name in ("timing_program", "timing_read", "margin_window", "dv_resistance", "error_flag_rates"):
            path = os.path.join(out, name + ".png")
            self.assertTrue(os.path.isfile(path), name)
            self.assertLess(os.path.getsize(path), 100_000, name)

    def test_margin_without_its_log_fails(self):
        self.record("tt")
        write(os.path.join(self.folder, "spec", "margin", "tt", "run.log"), "gap_500k_mv = 43.9\ngap_2m_mv = 38.2\n")
        with self.assertRaises(SheetError):
            plots.plot_margin(plots.pyplot(), plots.model_records([self.folder], ["tt"]), [self.folder], ["tt"],
                              self.folder)

    def test_model_load_error_fails(self):
        with self.assertRaises(SheetError):
            plots.parameters_of(StandIn(), os.path.join(self.folder, "absent.json"))


class Sheet(unittest.TestCase):
    def test_replace_between_markers(self):
        text = f"# title\n\n{sheet.BEGIN}\nold\n{sheet.END}\n\nafter\n"
        result = sheet.replace_generated(text, "new table\n")
        self.assertEqual(result, f"# title\n\n{sheet.BEGIN}\nnew table\n{sheet.END}\n\nafter\n")

    def test_missing_marker_fails(self):
        with self.assertRaises(SheetError):
            sheet.replace_generated(f"# title\n{sheet.BEGIN}\n", "table")
        with self.assertRaises(SheetError):
            sheet.replace_generated(f"{sheet.BEGIN}\n{sheet.END}\n{sheet.END}\n", "table")

    def test_pending_without_reason_fails(self):
        folder = tempfile.mkdtemp(prefix="pending_")
        try:
            path = os.path.join(folder, "pending")
            write(path, "otp128:spec:read_access   too slow\nmodel\n")
            with self.assertRaises(SheetError):
                sheet.read_pending(path)
        finally:
            shutil.rmtree(folder)

    def test_command_fails_on_a_missing_run(self):
        folder = tempfile.mkdtemp(prefix="command_")
        try:
            target = os.path.join(folder, "datasheet.md")
            write(target, f"{sheet.BEGIN}\n{sheet.END}\n")
            error = io.StringIO()
            with redirect_stderr(error), redirect_stdout(io.StringIO()):
                status = plots.main(["table", os.path.join(folder, "absent"), "--sheet", target])
            self.assertEqual(status, 1)
            self.assertIn("is missing", error.getvalue())
            with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
                self.assertEqual(plots.main(["timing", os.path.join(folder, "absent"), "--out", folder]), 1)
        finally:
            shutil.rmtree(folder)

    def test_run_with_no_known_row_fails(self):
        folder = tempfile.mkdtemp(prefix="command_")
        try:
            target = os.path.join(folder, "datasheet.md")
            write(target, f"{sheet.BEGIN}\n{sheet.END}\n")
            run = os.path.join(folder, "stray")
            write(os.path.join(run, "spec", "values.csv"), HEADER + "no_such_row,tt,1.0,V,schematic\n")
            with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
                self.assertEqual(plots.main(["table", run, "--sheet", target]), 1)
        finally:
            shutil.rmtree(folder)

    def test_command_writes_the_project_tables(self):
        folder = tempfile.mkdtemp(prefix="command_")
        try:
            target = os.path.join(folder, "datasheet.md")
            write(target, f"# otp128\n{sheet.BEGIN}\n{sheet.END}\ntail\n")
            run = os.path.join(folder, "otp128")
            write(os.path.join(run, "spec", "values.csv"), HEADER + "read_access,ss_cold,14.45,ns,schematic\n")
            write(os.path.join(run, "report.json"), json.dumps(report("otp128", {"read_access": "pass"})))
            with redirect_stdout(io.StringIO()):
                status = plots.main(["table", run, "--sheet", target, "--commit", "abc1234", "--run", "CI run 7"])
            self.assertEqual(status, 0)
            with open(target) as handle:
                text = handle.read()
            self.assertIn("| read_access: ", text)
            self.assertIn("| 14.45 |", text)
            self.assertIn("The commit was given as abc1234.", text)
            self.assertIn("CI run 7", text)
            self.assertTrue(text.startswith("# otp128\n") and text.endswith(f"{sheet.END}\ntail\n"))
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
