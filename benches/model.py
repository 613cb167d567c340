#!/usr/bin/env python3
import json
import math
import os
import pathlib
import re
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "model"))

from read_all import STDCELLS, BenchError, cell_includes, printed, run_all, subcircuits  # noqa: E402
import otp_model  # noqa: E402

AGREEMENT_OHMS = (100e3, 200e3, 500e3, 1e6, 2e6)
GRID_OHMS = (100e3, 141e3, 200e3, 283e3, 400e3, 500e3, 707e3, 1e6, 1.41e6, 2e6, 2.83e6)
IDLE_ROWS = 15
STEP_V = 0.02
ISO_STEP_V = 0.01
OFFSET_SHIFT_V = 0.01
OFFSET_PARTS = 2
WORKERS = 5
RAMP_A = 2e-6
RAMP_START_S = 5e-9
NOISE_STOP_HZ = 5e8
CURVE_POINTS = 40
LIVE_A = 10e-9
CELLS = ROOT / "cells"
MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: no data")
    names, rows = lines[0], lines[1:]
    try:
        values = [[float(value) for value in row] for row in rows]
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if any(len(row) != len(names) for row in values):
        raise BenchError(f"{path}: ragged table")
    return {name: [row[column] for row in values] for column, name in enumerate(names)}


def crossing(times, values, level, rising=True, after=0.0):
    """First time after 'after' that a sampled waveform crosses level, linearly interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def worst_error_pct(model, reference):
    """Largest relative error of the model against the reference, in percent."""
    if len(model) != len(reference) or not model:
        raise BenchError("model and reference differ in length")
    errors = []
    for predicted, measured in zip(model, reference):
        if not (math.isfinite(predicted) and math.isfinite(measured)) or measured == 0:
            raise BenchError(f"cannot compare {predicted} with {measured}")
        errors.append(abs(predicted - measured) / abs(measured) * 100)
    return max(errors)


def mismatch_coefficients(models):
    """delvto_mm of each kit device type, in volts times micrometres."""
    coefficients = {}
    for name in ("sg13g2_moslv_mismatch.lib", "sg13g2_moshv_mismatch.lib"):
        text = (models / name).read_text()
        for device, value in re.findall(r"^\.param\s+sg13g2_(\w+?)_delvto_mm\s*=\s*(\S+)", text, re.M):
            coefficients[f"sg13_{device}"] = float(value)
    for device in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
        if device not in coefficients:
            raise BenchError(f"no delvto_mm for {device} in {models}")
    return coefficients


def expand(path, skip):
    """A deck's lines with its .inc files inlined and other includes made absolute."""
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            target = (pathlib.Path(path).parent / match.group(1)).resolve()
            if target.stem in skip:
                continue
            if target.suffix == ".inc":
                lines += expand(target, skip)
                continue
            line = f".include {target}"
        lines.append(line)
    return lines


def assemble(body, header, netlist, kit, drawn=False, settings=None):
    """A runnable deck: title, corner, cells, kit standard cells, then the body.

    The leaf cells come from cells/. A deck that simulates the drawn column takes
    it from the netlist, and any other keeps the schematic column of its includes.
    """
    leaves = cell_includes(netlist)
    skip = {path.stem for path in leaves} | (subcircuits(netlist) if drawn else set())
    lines = body if isinstance(body, list) else expand(body, skip)
    title, lines = lines[0], lines[1:]
    top = [title, f".include {header}"]
    if drawn:
        top.append(f".include {netlist}")
    top += [f".include {path}" for path in leaves]
    top.append(f".include {kit}")
    for name, value in (settings or {}).items():
        pattern = re.compile(rf"(?<=[\s]){name}\s*=\s*\S+", re.I)
        hits = [index for index, line in enumerate(lines) if line.lower().startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise BenchError(f"{name}: {len(hits)} .param lines to set")
        lines[hits[0]] = pattern.sub(f"{name}={value}", lines[hits[0]])
    return "\n".join(top + lines) + "\n"


def sweep_points(vdd, step):
    """Sweep end that lands on the grid and covers vdd."""
    return round(math.ceil(vdd / step - 1e-9) * step, 6)


def cell_deck(vdd):
    """DC sweep of otp_cell: the read row's fuse path at each grid resistance, and an idle row."""
    top = sweep_points(vdd, STEP_V)
    lines = ["* otp128 model: fuse path currents of otp_cell against bitline and select-line voltage",
             "vbl bl 0 0", "vsl sl 0 0", "vfg fg 0 0", "vidle off 0 0", "",
             "* read row, broken on bl, blb left unbroken"]
    for index, ohms in enumerate(GRID_OHMS):
        lines += [f"xread{index} bl{index} blb{index} sl fg 0 otp_cell",
                  f"vmbl{index} bl bl{index} 0", f"vmblb{index} bl blb{index} 0",
                  f"rfuse{index} xread{index}.fbl fg {ohms:g}"]
    lines += ["", "* idle row, select off, blb broken at 100 kOhm and bl unbroken",
              "xidle blidle blbidle off fg 0 otp_cell", "vmblidle bl blidle 0", "vmblbidle bl blbidle 0",
              "rfuseidle xidle.fblb fg 100k", "",
              "* a 1 TOhm shunt holds the unbroken fuse nodes, as in the column benches",
              ".options method=gear reltol=1e-4 rshunt=1e12", "", ".control",
              f"dc vbl 0 {top} {STEP_V} vsl 0 {top} {STEP_V}",
              "let v_bl = v(bl)", "let v_sl = v(sl)"]
    names = ["v_bl", "v_sl"]
    for index in range(len(GRID_OHMS)):
        lines += [f"let i_read{index} = i(vmbl{index})", f"let i_unbroken{index} = i(vmblb{index})"]
        names += [f"i_read{index}", f"i_unbroken{index}"]
    lines += ["let i_idle = i(vmblbidle)", "let i_idle_unbroken = i(vmblidle)",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata cell.txt " + " ".join(names + ["i_idle", "i_idle_unbroken"]),
              "let points = length(v_bl)",
              "echo \"cell_points = $&points\"", ".endc", ".end"]
    return lines


def iso_deck(vdd):
    """DC sweep of otp_iso in read: current from each sense node into its bitline."""
    top = sweep_points(vdd, ISO_STEP_V)
    return ["* otp128 model: otp_iso conduction in read against sense-node and bitline voltage",
            f"vdd vdd 0 {vdd}", "vsbl sbl 0 0", "vbl bl 0 0",
            "vmsblb sbl sblb 0", "vmblb bl blb 0",
            "xiso bl blb sbl sblb vdd 0 vdd 0 otp_iso", "",
            ".options method=gear reltol=1e-4", "", ".control",
            f"dc vsbl 0 {top} {ISO_STEP_V} vbl 0 {top} {ISO_STEP_V}",
            "let v_sbl = v(sbl)", "let v_bl = v(bl)",
            "let i_bl = -i(vsbl) - i(vmsblb)", "let i_blb = i(vmsblb)",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata iso.txt v_sbl v_bl i_bl i_blb",
            "let points = length(v_sbl)", "echo \"iso_points = $&points\"", ".endc", ".end"]


MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:nmos|pmos))\b(.*)$", re.I)


def shifted_sense(path):
    """otp_sense with a DC source in series with each transistor's gate, and the transistors' sizes."""
    lines, devices = [], []
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if re.match(r"^\.subckt\s+otp_sense\b", line, re.I):
            line = re.sub(r"otp_sense", "otp_sense_shifted", line, count=1, flags=re.I)
        match = MOS.match(line)
        if match:
            name, drain, gate, source, body, kind, rest = match.groups()
            sizes = dict(re.findall(r"(\w+)\s*=\s*(\S+)", rest))
            try:
                area = spice_number(sizes["w"]) * spice_number(sizes["l"]) * 1e12
            except KeyError:
                raise BenchError(f"{path}: {name} has no w or l") from None
            devices.append({"name": name.lower(), "type": kind.lower(), "area_um2": area})
            lines.append(f"vshift_{name} shift_{name} {gate} 0")
            line = f"{name} {drain} shift_{name} {source} {body} {kind}{rest}"
        lines.append(line)
    if not devices:
        raise BenchError(f"{path}: no transistors found")
    return lines, devices


def offset_deck(vdd, sense_lines, devices, part, window_mv=40.0, steps=11, device_window_mv=16.0, device_steps=9):
    """Latch trip point by bisection, at nominal devices and with each listed gate shifted both ways in turn.

    The inputs are driven as the offset bench drives its column, through 20 kOhm
    onto about the bitline's capacitance and then through the column's isolation
    and precharge cells, so the latch's kickback is loaded alike. The isolation
    gates must stay in the path. Kickback pulls the sense nodes about 0.3 V down,
    and the gates' recovery then makes the sense-node differential larger than the
    bitline's, so without them every sensitivity comes out about a third too large.
    """
    vcm = vdd - 0.07
    lines = [f"* otp128 model: sense amplifier trip point and its threshold sensitivities, part {part}"]
    lines += sense_lines
    lines += ["", f"vdd vdd 0 {vdd}", f"vsbl sblsrc 0 {vcm}", f"vsblb sblbsrc 0 {vcm}",
              "rsbl sblsrc bl 20k", "rsblb sblbsrc blb 20k",
              "xcsbl bl 0 cparasitic c=30f", "xcsblb blb 0 cparasitic c=30f",
              "vlow low 0 0", "xiso bl blb sbl sblb high low vdd 0 otp_iso", "xpre sbl sblb high vdd otp_precharge",
              "vse0 se0 0 pwl(0 0 1n 0 1.1n {vdd})", "xbse se se0 vdd 0 sg13g2_buf_2",
              "vhigh high 0 {vdd}", "xbk0 kick0 high vdd 0 sg13g2_buf_2", "xbk1 kick1 high vdd 0 sg13g2_buf_2",
              "xsa sbl sblb se kick0 kick1 q vdd 0 otp_sense_shifted",
              "xwq q 0 cparasitic c=10f", "vclk clk 0 0", "xff qff qn clk q vdd vdd 0 sg13g2_dfrbp_1", "",
              ".options method=gear reltol=1e-4", "", ".control"]
    cases = [("nominal", None, 0.0)]
    for device in devices:
        cases += [(f"{device['name']}_up", device["name"], OFFSET_SHIFT_V),
                  (f"{device['name']}_down", device["name"], -OFFSET_SHIFT_V)]

    # ngspice drops vectors with each new plot, so the search keeps its state in variables
    def drive(value):
        return [f"let sbl_v = {vcm} - {value} / 2000", f"let sblb_v = {vcm} + {value} / 2000",
                "set sbl_v = \"$&sbl_v\"", "set sblb_v = \"$&sblb_v\"",
                "alter vsbl = $sbl_v", "alter vsblb = $sblb_v", "tran 20p 3n"]

    for case, device, shift in cases:
        if device:
            lines.append(f"alter v.xsa.vshift_{device} = {shift}")
        width, count = (device_window_mv, device_steps) if device else (window_mv, steps)
        centre = "$centre" if device else "0"
        lines += [f"let lo = {centre} - {width}", f"let hi = {centre} + {width}",
                  "set lo = \"$&lo\"", "set hi = \"$&hi\""]
        for label, value in (("qlo", "$lo"), ("qhi", "$hi")):
            lines += drive(value) + [f"meas tran {label} find v(q) at=2.9n", f"echo \"q_{label[1:]}_{case} = $&{label}\""]
        lines += [f"repeat {count}", "let mid = ($lo + $hi) / 2", "set mid = \"$&mid\""]
        lines += drive("$mid")
        lines += ["meas tran qmid find v(q) at=2.9n",
                  f"if qmid > {vdd / 2}", "set hi = \"$mid\"", "else", "set lo = \"$mid\"", "end", "end",
                  "let trip = ($lo + $hi) / 2", f"echo \"trip_mv_{case} = $&trip\""]
        if device:
            lines.append(f"alter v.xsa.vshift_{device} = 0")
        else:
            lines.append("set centre = \"$&trip\"")
    lines += [".endc", ".end"]
    return lines


def input_pair(path, names=("xtail", "xinbl", "xinblb")):
    """The tail and input pair of otp_sense as a subcircuit of their own."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = MOS.match(line.split(";")[0].rstrip())
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(0)
    if sorted(found) != sorted(names):
        raise BenchError(f"{path}: input pair devices {sorted(set(names) - set(found))} not found")
    return [".subckt otp_sense_pair sbl sblb se dbl dblb vss"] + [found[name] for name in names] + [".ends"]


def noise_deck(vdd, pair_lines, stop_hz):
    """Input-referred noise of the sense amplifier's input pair in its integrating phase.

    The drains are held 0.3 V below VDD through noiseless 1 kOhm resistors, so the
    differential across them is the pair's own noise current, and the latch,
    which regenerates from no DC operating point, is left out.
    """
    vcm = vdd - 0.07
    return ["* otp128 model: sense amplifier input pair noise in the integrating phase"] + pair_lines + [
        "", f"vse se 0 {vdd}", f"vsbl sbl 0 dc {vcm} ac 1", f"vsblb sblb 0 {vcm}",
        f"vhold hold 0 {vdd - 0.3}",
        "rdbl hold dbl 1k noisy=0", "rdblb hold dblb 1k noisy=0",
        "xpair sbl sblb se dbl dblb 0 otp_sense_pair", "",
        "* no klu here, because it breaks .noise", ".options method=gear reltol=1e-4", "", ".control",
        f"noise v(dbl, dblb) vsbl dec 20 100k {stop_hz:g}",
        "setplot noise2", "let input_rms = inoise_total",
        "echo \"input_rms_v = $&input_rms\"", ".endc", ".end"]


def grid2(values, inner, outer):
    """A nested-sweep column as a table [outer][inner], checking the sweep order."""
    inner_grid = sorted(set(round(value, 6) for value in inner))
    outer_grid = sorted(set(round(value, 6) for value in outer))
    if len(values) != len(inner_grid) * len(outer_grid):
        raise BenchError("sweep is not a full grid")
    rows = [values[k * len(inner_grid):(k + 1) * len(inner_grid)] for k in range(len(outer_grid))]
    for k in range(len(outer_grid)):
        if [round(value, 6) for value in inner[k * len(inner_grid):(k + 1) * len(inner_grid)]] != inner_grid:
            raise BenchError("sweep order is not inner-fastest")
    return inner_grid, outer_grid, rows


def cell_tables(path, points):
    columns = table(path)
    if len(columns["v_bl"]) != points:
        raise BenchError(f"{path}: {len(columns['v_bl'])} rows, the sweep printed {points}")
    bitline, select, _ = grid2(columns["v_bl"], columns["v_bl"], columns["v_sl"])
    fuse = [grid2(columns[f"i_read{k}"], columns["v_bl"], columns["v_sl"])[2] for k in range(len(GRID_OHMS))]
    unbroken = grid2(columns["i_unbroken0"], columns["v_bl"], columns["v_sl"])[2]
    idle = grid2(columns["i_idle"], columns["v_bl"], columns["v_sl"])[2][0]
    idle_unbroken = grid2(columns["i_idle_unbroken"], columns["v_bl"], columns["v_sl"])[2][0]
    return {"bitline_grid_v": bitline, "select_grid_v": select, "fuse_current_a": fuse,
            "unbroken_current_a": unbroken, "idle_current_a": idle, "idle_unbroken_current_a": idle_unbroken}


def iso_tables(path, points):
    columns = table(path)
    if len(columns["v_sbl"]) != points:
        raise BenchError(f"{path}: {len(columns['v_sbl'])} rows, the sweep printed {points}")
    sense, bitline, rows = grid2(columns["i_bl"], columns["v_sbl"], columns["v_bl"])
    rows_blb = grid2(columns["i_blb"], columns["v_sbl"], columns["v_bl"])[2]
    if sense != bitline:
        raise BenchError(f"{path}: the two sweeps differ")
    transpose = [list(column) for column in zip(*rows)]
    transpose_blb = [list(column) for column in zip(*rows_blb)]
    return {"iso_grid_v": sense, "iso_current_a": transpose, "iso_current_blb_a": transpose_blb}


def ramp_capacitance(times, volts, current, top, bottom, step=0.05, after=0.0):
    """Capacitance in bins of a node discharged by a constant current, as (mid-voltages, farads), ascending."""
    levels = []
    level = top
    while level > bottom:
        levels.append(level)
        level = round(level - step, 6)
    crossings = [crossing(times, volts, level, rising=False, after=after) for level in levels]
    mids, caps = [], []
    for k in range(len(levels) - 1):
        mids.append((levels[k] + levels[k + 1]) / 2)
        caps.append(current * (crossings[k + 1] - crossings[k]) / (levels[k] - levels[k + 1]))
    return mids[::-1], caps[::-1]


def kick_imbalance(times, kicked, other, kick, after, delay):
    """Differential that a kick adds, 'delay' after its 50% fall: the kicked node's fall less the other's."""
    half = (max(kick) + min(kick)) / 2
    start = crossing(times, kick, half, rising=False, after=after)

    def fall(volts):
        return _interp(times, volts, start - 0.2e-9) - _interp(times, volts, start + delay)
    return fall(kicked) - fall(other)


def _interp(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise BenchError(f"{at:g} s is outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= at:
            span = times[index] - times[index - 1]
            share = (at - times[index - 1]) / span if span else 0.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def capacitances(path, vdd, current):
    columns = table(path)
    times = columns["time"]
    top, bottom = round(vdd - 0.01, 6), 0.05
    grid, total = ramp_capacitance(times, columns["bl_a"], current, top, bottom, after=RAMP_START_S)
    _, bitline = ramp_capacitance(times, columns["bl_b"], current, top, bottom, after=RAMP_START_S)
    _, sense = ramp_capacitance(times, columns["sbl_c"], current, top, bottom, after=RAMP_START_S)
    # the isolation gates' channel charge appears only with them on, and is shared by both nodes
    channel = max(0.0, total[-1] - bitline[-1] - sense[-1])

    # the far side floats in read, so it follows the near side through the wiring between them
    start = crossing(times, columns["bl_a"], top, rising=False, after=RAMP_START_S)
    end = crossing(times, columns["bl_a"], round(top - 0.15, 6), rising=False, after=RAMP_START_S)
    near = _interp(times, columns["sbl_a"], end) - _interp(times, columns["sbl_a"], start)
    far = _interp(times, columns["sblb_a"], end) - _interp(times, columns["sblb_a"], start)
    return {"cap_grid_v": grid, "bitline_cap_f": [value + channel / 2 for value in bitline],
            "sense_cap_f": [value + channel / 2 for value in sense], "coupling": far / near}, total[-1]


def select_size(path):
    """Width times length, in um2, of the select transistor on BL (gate on sl)."""
    for line in pathlib.Path(path).read_text().splitlines():
        match = MOS.match(line.split(";")[0].rstrip())
        if match and match.group(3).lower() == "sl" and match.group(2).lower() == "bl":
            sizes = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(7)))
            return match.group(6).lower(), spice_number(sizes["w"]) * spice_number(sizes["l"]) * 1e12
    raise BenchError(f"{path}: no select transistor between bl and sl")


def offset_figures(texts, devices, coefficients, vdd):
    """Systematic trip point and mismatch sigma, both in volts, and each device's sensitivity.

    Each part's log holds its own nominal search, and the first part's sets the mean.
    """
    trips = {}
    for part, text in enumerate(texts):
        names = ["nominal"] + [f"{device['name']}_{way}" for device in devices[part::len(texts)]
                                for way in ("up", "down")]
        for case in names:
            low, high = printed(text, f"q_lo_{case}"), printed(text, f"q_hi_{case}")
            if not (low < vdd / 2 < high):
                raise BenchError(f"offset search for {case} is not bracketed (q {low:g} and {high:g})")
            key = f"nominal{part}" if case == "nominal" else case
            trips[key] = printed(text, f"trip_mv_{case}") * 1e-3
    variance, sensitivities = 0.0, {}
    for device in devices:
        name = device["name"]
        sensitivity = (trips[f"{name}_up"] - trips[f"{name}_down"]) / (2 * OFFSET_SHIFT_V)
        sigma = coefficients[device["type"]] / math.sqrt(device["area_um2"])
        sensitivities[name] = {"sensitivity": sensitivity, "delvto_sigma_mv": sigma * 1e3,
                               "offset_sigma_mv": abs(sensitivity) * sigma * 1e3}
        variance += (sensitivity * sigma) ** 2
    return trips["nominal0"], math.sqrt(variance), sensitivities


def column_nodes(netlist, rows=16):
    """Fuse and sense nodes of the drawn column, found by their devices rather than their names.

    A select (sg13_hv_nmos, gate slN) joins a bitline to its fuse node, and an
    isolation pMOS (sg13_hv_pmos, gate isob) joins it to its sense node. Names
    follow the schematic only while the layout matches it.
    """
    text = pathlib.Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+otp_column\b(.*?)^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise BenchError(f"{netlist}: no otp_column")
    found = {}
    for line in match.group(1).replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        drain, gate, source, model = (fields[1].lower(), fields[2].lower(), fields[3].lower(), fields[5].lower())
        for side in ("bl", "blb"):
            if side not in (drain, source):
                continue
            other = source if drain == side else drain
            key = None
            if model == "sg13_hv_nmos" and re.fullmatch(r"sl\d+", gate):
                key = (side, int(gate[2:]))
            elif model == "sg13_hv_pmos" and gate == "isob":
                key = ("s" + side,)
            if key:
                if key in found and found[key] != other:
                    raise BenchError(f"{netlist}: {key} reaches both {found[key]} and {other}")
                found[key] = other
    expected = [(side, row) for side in ("bl", "blb") for row in range(rows)] + [("sbl",), ("sblb",)]
    missing = [key for key in expected if key not in found]
    if missing:
        raise BenchError(f"{netlist}: no node for {missing[:4]}")
    names = {f"xr{row}_f{side}": found[(side, row)] for side in ("bl", "blb") for row in range(rows)}
    names.update({"sbl": found[("sbl",)], "sblb": found[("sblb",)]})
    if len(set(names.values())) != len(names):
        raise BenchError(f"{netlist}: two column nodes share a net")
    return names


def rename_nodes(lines, instances, names):
    """Point hierarchical node names such as xcol.xr0_fbl at the drawn column's own nets."""
    pattern = re.compile(rf"\b({'|'.join(instances)})\.([A-Za-z0-9_]+)\b")

    def swap(match):
        return f"{match.group(1)}.{names.get(match.group(2).lower(), match.group(2))}"
    return [pattern.sub(swap, line) for line in lines]


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        pdk = pathlib.Path(os.environ["PDK_ROOT"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2

    try:
        kit = pdk / STDCELLS
        if not kit.is_file():
            raise BenchError(f"no standard-cell netlist at {kit}")
        coefficients = mismatch_coefficients(pdk / MISMATCH)
        nodes = column_nodes(netlist)
        sense_lines, devices = shifted_sense(CELLS / "otp_sense.spice")

        # decks, the longest first
        decks = {f"offset{part}": offset_deck(vdd, sense_lines, devices[part::OFFSET_PARTS], part)
                 for part in range(OFFSET_PARTS)}
        decks["timing"] = BENCHES / "model_timing.sp"
        decks["repeat"] = BENCHES / "model_repeat.sp"
        for ohms in AGREEMENT_OHMS:
            decks[f"column_{ohms:.0f}"] = (BENCHES / "model_column.sp", {"rbl": f"{ohms:g}"})
        decks.update({"cbl": (BENCHES / "model_cbl.sp", {"iramp": f"{RAMP_A:g}"}), "cell": cell_deck(vdd),
                      "iso": iso_deck(vdd),
                      "noise": noise_deck(vdd, input_pair(CELLS / "otp_sense.spice"), NOISE_STOP_HZ)})
        for name, body in decks.items():
            settings = None
            if isinstance(body, tuple):
                body, settings = body
            drawn = name.startswith("column") or name == "cbl"
            text = assemble(body, header, netlist, kit, drawn, settings)
            if drawn:
                text = "\n".join(rename_nodes(text.splitlines(), ("xcol", "xa", "xb", "xc", "xd"), nodes)) + "\n"
            (folder / f"{name}.sp").write_text(text)
        logs = run_all(list(decks), folder, WORKERS)

        # transistors
        transistor = []
        for ohms in AGREEMENT_OHMS:
            text = logs[f"column_{ohms:.0f}"]
            current = printed(text, "fuse_current_a")
            if current < LIVE_A:
                raise BenchError(f"the {ohms:g} Ohm fuse carries {current:g} A; is it on a real node?")
            transistor.append(printed(text, "dv_v"))

        # parameters
        values = {"corner": corner, "vdd": vdd, "temp_c": temp, "resistances_ohm": list(GRID_OHMS),
                  "idle_rows": IDLE_ROWS}
        values.update(cell_tables(folder / "cell.txt", int(printed(logs["cell"], "cell_points"))))
        values.update(iso_tables(folder / "iso.txt", int(printed(logs["iso"], "iso_points"))))
        caps, cbl = capacitances(folder / "cbl.txt", vdd, RAMP_A)
        values.update(caps)
        timing = logs["timing"]
        sl = table(folder / "sl.txt")
        values.update({"time_s": sl["time"], "select_line_v": sl["v(sl0)"],
                       "t_preb_s": printed(timing, "t_preb_s"), "t_se_s": printed(timing, "t_se_s"),
                       "fg_ohm": printed(timing, "fg_ohm")})
        values["repeat_shift0_v"] = printed(logs["repeat"], "repeat_shift0_v")
        values["repeat_shift1_v"] = printed(logs["repeat"], "repeat_shift1_v")
        delay = values["t_se_s"] - printed(timing, "t_kick_s")
        kicks = table(folder / "cbl.txt")
        values["imbalance0_v"] = kick_imbalance(kicks["time"], kicks["sblb_d"], kicks["sbl_d"], kicks["kick0_d"],
                                                5e-9, delay)
        values["imbalance1_v"] = kick_imbalance(kicks["time"], kicks["sbl_d"], kicks["sblb_d"], kicks["kick1_d"],
                                                5e-9, delay)
        select_type, select_area = select_size(CELLS / "otp_cell.spice")
        values["select_sigma_v"] = coefficients[select_type] / math.sqrt(select_area)
        mean, sigma, sensitivities = offset_figures([logs[f"offset{part}"] for part in range(OFFSET_PARTS)],
                                                    devices, coefficients, vdd)
        values["offset_mean_v"], values["offset_sigma_v"] = mean, sigma
        pair_noise = printed(logs["noise"], "input_rms_v")
        ktc = math.sqrt(2) * otp_model.ktc_noise(cbl, temp)
        values["noise_v"] = math.hypot(pair_noise, ktc)
        parameters = otp_model.from_dict(values, "bench")

        # model against transistors
        model = [float(value) for value in otp_model.bitline_differential(parameters, list(AGREEMENT_OHMS))]
        error = worst_error_pct(model, transistor)
        curve = [100e3 * 20 ** (k / (CURVE_POINTS - 1)) for k in range(CURVE_POINTS)]
        result = {
            "corner": corner,
            "source": "model from block simulations; transistor dV from the extracted column",
            "parameters": otp_model.to_dict(parameters),
            "resistances_ohm": list(AGREEMENT_OHMS),
            "dv_model_mv": [value * 1e3 for value in model],
            "dv_transistor_mv": [value * 1e3 for value in transistor],
            "dv_error_pct": error,
            "cbl_ff": cbl * 1e15,
            "offset": {"mean_mv": mean * 1e3, "sigma_mv": sigma * 1e3, "devices": sensitivities},
            "noise": {"input_pair_mv": pair_noise * 1e3, "ktc_mv": ktc * 1e3, "total_mv": values["noise_v"] * 1e3,
                      "band_hz": [1e5, NOISE_STOP_HZ]},
            "curves": {"r_ohm": curve,
                       "dv_mv": [value * 1e3 for value in otp_model.bitline_differential(parameters, curve)],
                       "read_error_rate": list(otp_model.read_error_rate(parameters, curve)),
                       "flag_rate": list(otp_model.flag_rate(parameters, curve))},
        }
    except (BenchError, otp_model.ModelError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    (folder / "model.json").write_text(json.dumps(result, indent=1) + "\n")
    for ohms, predicted, measured in zip(AGREEMENT_OHMS, model, transistor):
        label = f"{ohms / 1e3:g}k"
        print(f"dv_model_{label}_mv = {predicted * 1e3:.2f}")
        print(f"dv_transistor_{label}_mv = {measured * 1e3:.2f}")
    print(f"cbl_ff = {cbl * 1e15:.2f}")
    print(f"offset_sigma_mv = {sigma * 1e3:.3f}")
    print(f"offset_mean_mv = {mean * 1e3:.3f}")
    print(f"noise_mv = {values['noise_v'] * 1e3:.3f}")
    print(f"imbalance0_mv = {values['imbalance0_v'] * 1e3:.2f}")
    print(f"imbalance1_mv = {values['imbalance1_v'] * 1e3:.2f}")
    print(f"fg_ohm = {values['fg_ohm']:.1f}")
    print(f"repeat_shift0_mv = {values['repeat_shift0_v'] * 1e3:.2f}")
    print(f"repeat_shift1_mv = {values['repeat_shift1_v'] * 1e3:.2f}")
    print(f"half_flag_kohm = {otp_model.threshold_ohm(parameters) / 1e3:.0f}")
    print(f"dv_error_pct = {error:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
