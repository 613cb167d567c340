#!/usr/bin/env python3
import argparse
import glob
import importlib
import json
import os
import sys

import sheet
from sheet import ROOT, SheetError, relative

SHEET = os.path.join(ROOT, "doc", "datasheet.md")
PENDING = os.path.join(ROOT, "signoff", "pending")

# least spacings of the program sequence (ns)
PGM_TO_PSTB_NS = 30
PSTB_TO_RAMP_NS = 40
RAMP_NS = 20


def configurations():
    paths = [path for path in sorted(glob.glob(os.path.join(ROOT, "signoff", "*.toml")))
             if not path.endswith(".limits.toml")]
    if not paths:
        raise SheetError("signoff/ holds no configuration")
    configs = [sheet.load_config(path) for path in paths]
    return sorted(configs, key=lambda config: (config.name != "otp128", config.name))


# results section

def describe_runs(runs, commit, run_text):
    lines = []
    for run in runs:
        if run.report is not None:
            lines.append(f"{run.number}. {run.label}, `signoff run` of {run.name} with the verdict "
                         f"{run.report.get('verdict', 'not given')}")
        else:
            lines.append(f"{run.number}. {run.label}, `signoff sim` of one bench, which is not a sign-off")
    given = []
    if run_text:
        given.append(f"The run was given to the generator as: {run_text}.")
    else:
        given.append("No name of the run was given to the generator.")
    if commit:
        given.append(f"The commit was given as {commit}.")
    else:
        given.append("No commit was given to the generator.")
    return lines, " ".join(given)


def layout_table(runs):
    lines = []
    for run in runs:
        if run.report is None:
            continue
        for check in ("drc", "lvs", "faults"):
            for item in run.report["checks"].get(check, {}).get("items", []):
                words = {"pass": "caught", "fail": "not caught"} if check == "faults" else {"pass": "met", "fail": "not met"}
                status = words.get(item["status"], item["status"])
                name = "planted fault" if check == "faults" else check.upper()
                lines.append(sheet.table_line([name, item["name"], item["text"], status, run.number]))
    if not lines:
        return []
    return ["| Check | Cell or fault | Result | Status | Run |", "|---|---|---|---|---|"] + lines


def results(run_folders, commit, run_text):
    configs = configurations()
    runs = [sheet.Run(folder, number) for number, folder in enumerate(run_folders, start=1)]
    known = {config.name for config in configs}
    for run in runs:
        if run.name is not None and run.name not in known:
            raise SheetError(f"{run.label} is a run of {run.name}, which has no configuration in signoff/")
    rows = {row["name"] for config in configs for row in config.rows}
    for run in runs:
        if run.name is None and not any(record["row"] in rows for record in run.values):
            raise SheetError(f"{run.label} holds no value of any row in signoff/")
    pending = sheet.read_pending(PENDING)

    listed, given = describe_runs(runs, commit, run_text)
    out = ["The tables below were made by `doc/plots.py table` from these run folders, "
           "to which the Run column refers by number:", ""]
    out += listed
    out += ["", given, ""]
    out.append("A value is the figure that the bench printed at that corner, or the worst of several where a row ran "
               "more than once. A corner marked not run had no value in the folders given, and n/a marks a corner "
               "at which the row is not defined. The source says whether the figure came from the model, "
               "the schematic or the extracted column. Extracted column means the drawn column, row driver and "
               "program driver as signoff extracts them, and the other blocks as schematics with estimated "
               "wire loads.")
    out.append("")

    for config in configs:
        mine = [run for run in runs if run.name in (config.name, None)]
        locked = [row for row in config.rows if row["name"] in config.locked_rows]
        own = [row for row in config.rows if row["name"] not in config.locked_rows]
        if locked:
            out += [f"### Specification rows ({config.name})", ""]
            out += sheet.spec_table(config, locked, mine, pending) + [""]
        if own:
            title = "Project rows" if locked else "Rows"
            out += [f"### {title} ({config.name})", ""]
            out += sheet.spec_table(config, own, mine, pending) + [""]
        outside = sheet.outside_corners(config, mine)
        if outside:
            out.append("The `signoff sim` folders also hold values of rows at corners where those rows are not "
                       "defined, and they are left out of the tables: "
                       + ", ".join(f"{row} at {corner} (run {number})" for row, corner, number in outside) + ".")
            out.append("")
        limited = [row for row in config.rows if "corners" in row and "reason" in row]
        if limited:
            out += [f"Rows of {config.name} with fewer corners:", "", "| Row | Corners | Reason |", "|---|---|---|"]
            out += [sheet.table_line([row["name"], ", ".join(row["corners"]), row["reason"]]) for row in limited]
            out.append("")
        if config.name == "otp128":
            out += [f"### Figures printed beside the rows ({config.name})", ""]
            out += sheet.log_table(config, mine) + [""]
        layout = layout_table([run for run in mine if run.name == config.name])
        if layout:
            out += [f"### Layout checks and planted faults ({config.name})", ""] + layout + [""]

    out += ["### Open items", "", "These entries of the pending list stood when the tables were made.", ""]
    out += sheet.pending_table(pending)
    return "\n".join(out) + "\n"


def write_table(args):
    generated = results(args.runs, args.commit, args.run)
    if not os.path.isfile(args.sheet):
        raise SheetError(f"{relative(args.sheet)} is missing")
    with open(args.sheet) as handle:
        text = handle.read()
    with open(args.sheet, "w") as handle:
        handle.write(sheet.replace_generated(text, generated))
    print(f"{relative(args.sheet)}: results rewritten from {len(args.runs)} run folder(s)")


# plots

def model_module():
    folder = os.path.join(ROOT, "model")
    if not os.path.isfile(os.path.join(folder, "otp_model.py")):
        raise SheetError("model/otp_model.py is missing, so the model plots cannot be made")
    if folder not in sys.path:
        sys.path.insert(0, folder)
    try:
        module = importlib.import_module("otp_model")
    except ImportError as error:
        raise SheetError(f"model/otp_model.py cannot be imported: {error}") from None
    missing = [name for name in ("load", "bitline_differential", "read_error_rate", "flag_rate", "ModelError")
               if not hasattr(module, name)]
    if missing:
        raise SheetError(f"model/otp_model.py lacks {', '.join(missing)}")
    return module


def find_file(folders, parts, what):
    paths = [os.path.join(folder, *parts) for folder in folders]
    present = [path for path in paths if os.path.isfile(path)]
    if not present:
        raise SheetError(f"{what} is missing from {', '.join(relative(folder) for folder in folders)}")
    if len(present) > 1:
        raise SheetError(f"{what} is in more than one folder: {', '.join(relative(path) for path in present)}")
    return present[0]


def find_log(folders, bench, corner):
    present = [path for path in (sheet.bench_log(folder, bench, corner) for folder in folders) if path]
    if not present:
        raise SheetError(f"no log of {bench} at {corner} in {', '.join(relative(folder) for folder in folders)}")
    if len(present) > 1:
        raise SheetError(f"{bench} at {corner} has more than one log: {', '.join(relative(path) for path in present)}")
    return present[0]


def parameters_of(model, path):
    try:
        return model.load(path)
    except model.ModelError as error:
        raise SheetError(f"the model cannot load {relative(path)}: {error}") from None


def model_records(folders, corners):
    keys = sheet.MODEL_KEYS
    records = {}
    for corner in corners:
        path = find_file(folders, ["spec", "model", corner, "model.json"], f"model.json of {corner}")
        with open(path) as handle:
            try:
                data = json.load(handle)
            except json.JSONDecodeError as error:
                raise SheetError(f"{relative(path)} cannot be read: {error}") from None
        missing = [key for key in keys.values() if key not in data]
        if missing:
            raise SheetError(f"{relative(path)} lacks {', '.join(missing)}")
        if data[keys["corner"]] != corner:
            raise SheetError(f"{relative(path)} is for corner {data[keys['corner']]}, not {corner}")
        resistances = [float(value) for value in data[keys["resistance"]]]
        if resistances != sheet.MODEL_RESISTANCES:
            raise SheetError(f"{relative(path)} gives resistances {resistances}, not {sheet.MODEL_RESISTANCES}")
        for key in ("model_dv", "transistor_dv"):
            if len(data[keys[key]]) != len(resistances):
                raise SheetError(f"{relative(path)}: {keys[key]} has {len(data[keys[key]])} values, not {len(resistances)}")
        records[corner] = (path, data)
    return records


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.style.use("default")
    plt.rcParams.update({
        "figure.dpi": 100,
        "savefig.dpi": 100,
        "font.size": 9,
        "axes.grid": True,
        "grid.alpha": 0.3,
        "svg.hashsalt": "otp128",
    })
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)
    print(f"{relative(path)} written")


def plot_dv(plt, model, records, out):
    import numpy as np
    keys = sheet.MODEL_KEYS
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    resistances = np.logspace(5, np.log10(2e6), 60)
    for index, (corner, (path, data)) in enumerate(records.items()):
        colour = f"C{index}"
        parameters = parameters_of(model, path)
        curve = [value * 1e3 for value in model.bitline_differential(parameters, list(resistances))]
        axes.plot(resistances / 1e3, curve, color=colour, label=f"{corner}, model")
        axes.plot([r / 1e3 for r in sheet.MODEL_RESISTANCES], data[keys["transistor_dv"]], "o",
                  color=colour, label=f"{corner}, extracted column")
    axes.axhline(100, color="black", linestyle=":", linewidth=1)
    axes.set_xscale("log")
    axes.set_xlabel("Fuse resistance (kOhm)")
    axes.set_ylabel("Differential at sense enable (mV)")
    axes.legend(fontsize=7, ncol=2)
    save(plt, figure, os.path.join(out, "dv_resistance.png"))


def plot_rates(plt, model, records, out):
    import numpy as np
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    resistances = np.logspace(5, np.log10(5e6), 80)
    floor = 1e-15
    for index, (corner, (path, _)) in enumerate(records.items()):
        colour = f"C{index}"
        parameters = parameters_of(model, path)
        error = [max(value, floor) for value in model.read_error_rate(parameters, list(resistances))]
        flag = list(model.flag_rate(parameters, list(resistances)))
        axes.plot(resistances / 1e3, error, color=colour, linestyle="-", label=f"{corner}, read error")
        axes.plot(resistances / 1e3, [max(value, floor) for value in flag], color=colour, linestyle="--",
                  label=f"{corner}, flagged")
        axes.plot(resistances / 1e3, [max(1 - value, floor) for value in flag], color=colour, linestyle=":",
                  label=f"{corner}, not flagged")
    for mark in (500, 2000):
        axes.axvline(mark, color="black", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_ylim(floor, 2)
    axes.set_xlabel("Fuse resistance (kOhm)")
    axes.set_ylabel(f"Probability per bit (floor {floor:g})")
    axes.legend(fontsize=6, ncol=3)
    save(plt, figure, os.path.join(out, "error_flag_rates.png"))


def plot_margin(plt, records, folders, corners, out):
    keys = sheet.MODEL_KEYS
    imbalance = {}
    gaps = {}
    for corner in corners:
        for bench, names, store in (("imbalance", ["imb_min_mv", "imb_max_mv"], imbalance),
                                    ("margin", ["gap_500k_mv", "gap_2m_mv"], gaps)):
            store[corner] = sheet.parse_log(find_log(folders, bench, corner), names)

    figure, (window, margin) = plt.subplots(1, 2, figsize=(7.6, 3.6))
    positions = range(len(corners))
    good = sheet.MODEL_RESISTANCES.index(5e5)
    weak = sheet.MODEL_RESISTANCES.index(2e6)
    high = [records[corner][1][keys["transistor_dv"]][good] for corner in corners]
    low = [records[corner][1][keys["transistor_dv"]][weak] for corner in corners]
    window.plot(positions, high, "o-", color="C0", label="dV(500k), extracted column")
    window.plot(positions, low, "s-", color="C3", label="dV(2M), extracted column")
    for position, corner in zip(positions, corners):
        window.vlines(position, imbalance[corner]["imb_min_mv"], imbalance[corner]["imb_max_mv"],
                      color="C2", linewidth=6, label="imbalance (imbalance bench)" if position == 0 else None)
    window.set_ylabel("mV")
    window.set_title("Margin window", fontsize=9)
    window.legend(fontsize=7, loc="lower center", bbox_to_anchor=(0.5, 0.12))

    width = 0.35
    margin.bar([p - width / 2 for p in positions], [gaps[c]["gap_500k_mv"] for c in corners], width,
               color="C0", label="500 kOhm side")
    margin.bar([p + width / 2 for p in positions], [gaps[c]["gap_2m_mv"] for c in corners], width,
               color="C3", label="2 MOhm side")
    margin.axhline(20, color="black", linestyle=":", linewidth=1, label="20 mV budget")
    margin.set_ylabel("mV")
    margin.set_title("Gaps of the macro margin read (margin bench)", fontsize=9)
    tallest = max(max(gap.values()) for gap in gaps.values())
    margin.set_ylim(0, 1.4 * max(tallest, 20))
    margin.legend(fontsize=7)
    for axes in (window, margin):
        axes.set_xticks(list(positions))
        axes.set_xticklabels(corners)
    save(plt, figure, os.path.join(out, "margin_window.png"))


READ_EDGES = ["rise2", "fall2", "se2", "t_sl_ns", "t_access_ns"]


def read_timing(folders, corners):
    """Edges of the first timed read at the corner with the longest access."""
    found = {}
    for corner in corners:
        found[corner] = sheet.parse_log(find_log(folders, "read", corner), READ_EDGES)
    corner = max(corners, key=lambda name: found[name]["t_access_ns"])
    figures = found[corner]
    start = figures["rise2"]
    return corner, {
        "re_width": (figures["fall2"] - start) * 1e9,
        "sl": figures["t_sl_ns"],
        "se": (figures["se2"] - start) * 1e9,
        "access": figures["t_access_ns"],
    }


def digital(axes, level, edges, begin, end):
    times = [begin]
    values = [0]
    state = 0
    for time in edges:
        times += [time, time]
        values += [state, 1 - state]
        state = 1 - state
    times.append(end)
    values.append(state)
    axes.plot(times, [level + 0.6 * value for value in values], color="black", linewidth=1.2)


def bus(axes, level, changes, begin, end):
    edges = [begin] + changes + [end]
    for left, right in zip(edges, edges[1:]):
        near = left + 0.3 if left != begin else left
        far = right - 0.3 if right != end else right
        axes.plot([near, far], [level, level], color="black", linewidth=1.2)
        axes.plot([near, far], [level + 0.6, level + 0.6], color="black", linewidth=1.2)
    for time in changes:
        axes.plot([time - 0.3, time + 0.3], [level, level + 0.6], color="black", linewidth=1.2)
        axes.plot([time - 0.3, time + 0.3], [level + 0.6, level], color="black", linewidth=1.2)


def name_levels(axes, names):
    axes.set_yticks([level + 0.3 for level in names])
    axes.set_yticklabels(list(names.values()))
    axes.tick_params(axis="y", length=0)
    axes.grid(False)


def plot_read_timing(plt, corner, timing, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    begin = -5
    end = timing["re_width"] + 6
    digital(axes, 4, [0, timing["re_width"]], begin, end)
    bus(axes, 3, [0], begin, end)

    # the falls of SL and SE are not measured, so they are drawn with RE's fall
    digital(axes, 2, [timing["sl"], timing["re_width"]], begin, end)
    digital(axes, 1, [timing["se"], timing["re_width"]], begin, end)
    bus(axes, 0, [timing["access"]], begin, end)
    axes.fill_between([0.3, timing["access"] - 0.3], 0, 0.6, color="0.85")
    for level, time in ((2, timing["sl"]), (1, timing["se"]), (0, timing["access"])):
        axes.axvline(time, color="C0", linestyle=":", linewidth=0.8)
        axes.text(time + 0.3, level + 0.65, f"{time:.2f} ns", ha="left", va="bottom", fontsize=7, color="C0")
    axes.set_xlim(begin, end)
    axes.set_ylim(-0.3, 5.0)
    name_levels(axes, {4: "RE", 3: "A[3:0]", 2: "SL", 1: "SE", 0: "Q[7:0]"})
    axes.set_xlabel(f"Time from A and RE (ns), first timed read of the read bench at {corner}\n"
                    "SL to 99% of VDD, SE and the last Q are timed, and the falls of SL and SE are not")
    save(plt, figure, os.path.join(out, "timing_read.png"))


def plot_program_timing(plt, out):
    # Only the three marked spacings are minimums. The other steps are drawn 10 ns apart.
    pstb = PGM_TO_PSTB_NS
    ramp = pstb + PSTB_TO_RAMP_NS
    top = ramp + RAMP_NS
    down = top + 10
    back = down + RAMP_NS
    pstb_fall = back + 10
    vbl_back = pstb_fall + 10
    pgm_fall = vbl_back + 10
    begin = -10
    end = pgm_fall + 15

    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    digital(axes, 4, [0, pgm_fall], begin, end)
    digital(axes, 3, [pstb, pstb_fall], begin, end)
    digital(axes, 2, [10, vbl_back], begin, end)
    axes.plot([begin, ramp, top, down, back, end], [1, 1, 1.6, 1.6, 1, 1], color="black", linewidth=1.2)
    axes.text((top + down) / 2, 1.65, "3.6 V for the program time", ha="center", va="bottom", fontsize=7)
    axes.text(12, 2.65, "1.8 V", ha="left", va="bottom", fontsize=7)
    for start, stop, level in ((0, pstb, 3.8), (pstb, ramp, 2.8), (ramp, top, 0.8)):
        axes.annotate("", (start, level), (stop, level), arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
        axes.text((start + stop) / 2, level + 0.04, f"at least {stop - start} ns", ha="center", va="bottom",
                  fontsize=7)
    axes.set_xlim(begin, end)
    axes.set_ylim(0.5, 4.9)
    axes.set_xticks([])
    name_levels(axes, {4: "PGM", 3: "PSTB", 2: "VBL", 1: "VPP"})
    axes.set_xlabel("Program sequence of one word, not to scale")
    save(plt, figure, os.path.join(out, "timing_program.png"))


def check_folders(folders):
    for folder in folders:
        if not os.path.isdir(folder):
            raise SheetError(f"run folder {relative(folder)} is missing")


def draw_timing(plt, args, corners):
    corner, timing = read_timing(args.runs, [args.corner] if args.corner else corners)
    plot_program_timing(plt, args.out)
    plot_read_timing(plt, corner, timing, args.out)


def make_plots(args):
    check_folders(args.runs)
    corners = sheet.load_config(os.path.join(ROOT, "signoff", "otp128.toml")).corners
    if args.corner and args.corner not in corners:
        raise SheetError(f"{args.corner} is not a corner of otp128")
    os.makedirs(args.out, exist_ok=True)
    plt = pyplot()
    if args.command != "model":
        draw_timing(plt, args, corners)
    if args.command == "timing":
        return

    model = model_module()
    records = model_records(args.runs, corners)
    if args.command != "model":
        plot_margin(plt, records, args.runs, corners, args.out)
    plot_dv(plt, model, records, args.out)
    plot_rates(plt, model, records, args.out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="rewrite the results part of the datasheet")
    table.add_argument("runs", nargs="+", help="signoff run (or signoff sim) folders")
    table.add_argument("--commit", help="commit that the runs were made from")
    table.add_argument("--run", help="name of the run, such as a CI run")
    table.add_argument("--sheet", default=SHEET)
    for command, text in (("plots", "draw every plot of the datasheet"), ("timing", "draw the timing diagrams only"),
                          ("model", "draw the model's plots only, from model bench folders")):
        plots = commands.add_parser(command, help=text)
        plots.add_argument("runs", nargs="+", help="signoff run (or signoff sim) folders of otp128")
        plots.add_argument("--corner", help="corner of the read timing; the one with the longest access by default")
        plots.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)

    try:
        if args.command == "table":
            write_table(args)
        else:
            make_plots(args)
    except SheetError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
