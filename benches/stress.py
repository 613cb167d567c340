#!/usr/bin/env python3
"""Device voltages of otp128 in program mode, from the program bench's waveforms.

Every sg13_lv and sg13_hv device of the simulated netlist is found by flattening
the deck that ngspice ran, and its terminal voltages are taken from the raw files
that the deck wrote. An ordinary device is judged on the largest voltage between
any two of its terminals. A fuse (the sg13_lv nMOS of an otp_cell) is judged on
its oxide and junction:

    V_ox = max(|V_G - V_N|, |V_G - V_B| while V_G - V_N < V_T(V_N - V_B))
    V_j  = |V_N - V_B|

where V_T is the fuse device's threshold at the run's corner and its source-to-body
voltage, so FG at 0 V over a fuse node at 1.8 V reads 1.8 V. Fuses being broken are exempt.
Kit resistors and capacitors are not judged. Program mode is judged from the rise of PGM
(the deck's t_pgm_up) to the end of the run, so the bench's power-up is left out.
"""

import argparse
import os
import re
import sys

import numpy as np

# threshold of the fuse device at 100 nA x W/L against its source-to-body voltage, from
# benches/fuse_vt.sp (sg13_lv_nmos 0.15/0.13 um, 50 mV drain) at each corner
VT_BODY = (0.0, 0.9, 1.8)
VT_INVERSION = {
    "tt": (0.42, 0.53, 0.60),
    "ss_cold": (0.55, 0.64, 0.72),
    "ff_hot": (0.27, 0.40, 0.48),
    "sf_hot": (0.40, 0.52, 0.60),
    "fs_cold": (0.42, 0.53, 0.60),
}

DEVICES = {
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
}
PASSIVES = {"rppd", "rhigh", "rsil", "cap_cmim", "cparasitic"}
GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


# netlist

def read_lines(path, seen=None, title=None, skip=()):
    """Logical lines of a deck, with includes expanded and the control block dropped."""
    title = seen is None if title is None else title
    seen = seen or set()
    real = os.path.realpath(path)
    if real in seen:
        raise StressError(f"{path}: included twice")
    seen.add(real)
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise StressError(f"cannot read netlist {path}: {error}")

    lines = []
    for number, text in enumerate(raw):
        text = text.split(";")[0].rstrip()
        if number == 0 and title:
            continue
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise StressError(f"{path}:{number + 1}: continuation with nothing before it")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text.strip())

    result = []
    in_control = False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".include":
            name = line.split(None, 1)[1].strip().strip("'\"")
            if not os.path.isabs(name):
                name = os.path.join(os.path.dirname(path), name)
            if name.endswith(".lib") or os.path.basename(name) in skip:
                continue
            result.extend(read_lines(name, seen, title=False, skip=skip))
        else:
            result.append(line)
    return result


def parse_netlist(path):
    """Subcircuits and top-level instances: {name: (ports, instances)}, [instances]."""
    return parse_netlist_lines(read_lines(path))


def parse_netlist_lines(lines):
    subckts = {}
    top = []
    params = {}
    current = None
    for line in lines:
        tokens = line.lower().split()
        word = tokens[0]
        if word == ".subckt":
            if current is not None:
                raise StressError(f".subckt {tokens[1]} inside {current[0]}")
            ports = [t for t in tokens[2:] if "=" not in t]
            current = (tokens[1], ports, [])
        elif word == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif word == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()):
                params[name] = value
        elif word.startswith("x"):
            nodes = [t for t in tokens[1:] if "=" not in t]
            if len(nodes) < 2:
                raise StressError(f"instance without nodes: {line}")
            instance = (word, nodes[:-1], nodes[-1])
            (current[2] if current else top).append(instance)
    if current is not None:
        raise StressError(f".subckt {current[0]} has no .ends")
    return subckts, top, params


def flatten(subckts, top, under="xdut"):
    """Every device below the top instance `under`, as (path, kind, parent, nets)."""
    devices = []

    def walk(instances, prefix, mapping, parent):
        for name, nodes, model in instances:
            path = f"{prefix}.{name}" if prefix else name
            nets = [resolve(node, prefix, mapping) for node in nodes]
            if model in DEVICES:
                if len(nets) != 4:
                    raise StressError(f"{path}: {model} needs d g s b")
                devices.append((path, DEVICES[model], parent, nets))
            elif model in PASSIVES:
                continue
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(nets):
                    raise StressError(f"{path}: {model} has {len(ports)} ports, given {len(nets)}")
                walk(body, path, dict(zip(ports, nets)), model)
            else:
                raise StressError(f"{path}: unknown subcircuit {model}")

    def resolve(node, prefix, mapping):
        if node in GROUND:
            return "0"
        if node in mapping:
            return mapping[node]
        return f"{prefix}.{node}" if prefix else node

    chosen = [instance for instance in top if instance[0] == under]
    if not chosen:
        raise StressError(f"no top-level instance {under}")
    walk(chosen, "", {}, None)
    if not devices:
        raise StressError("no sg13_lv or sg13_hv device found")
    return devices


# waveforms

def read_raw(path):
    """The first plot of an ngspice raw file, binary or ascii, as {node: array}."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise StressError(f"cannot read waveforms {path}: {error}")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path}: header ends early")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise StressError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
        elif ":" in line:
            header[key] = line.split(":", 1)[1].strip()
        else:
            raise StressError(f"{path}: unexpected header line {line!r}")

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count")
    if "real" not in header.get("flags", "").lower():
        raise StressError(f"{path}: only real (transient) plots are read")
    if count != len(names) or count < 2 or points < 2:
        raise StressError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")

    if key == "binary":
        if len(data) - position < 8 * count * points:
            raise StressError(f"{path}: binary data is short")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
    else:
        text = data[position:].decode("ascii", "replace").split()
        try:
            values = np.array([float(field) for field in _ascii_values(text, count)])
        except ValueError:
            raise StressError(f"{path}: garbled ascii data")
        if values.size < count * points:
            raise StressError(f"{path}: ascii data is short")
    table = values[:count * points].reshape(points, count)

    result = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        result[name] = table[:, index]
    if "time" not in result:
        raise StressError(f"{path}: no time vector")
    if np.any(np.diff(result["time"]) < 0):
        raise StressError(f"{path}: time runs backwards")
    return result


def _ascii_values(fields, count):
    """Ascii raw data: each point is its index followed by `count` values."""
    position = 0
    while position < len(fields):
        int(fields[position])
        for field in fields[position + 1:position + 1 + count]:
            yield field
        position += 1 + count


# stress

def voltage(waves, net):
    if net == "0":
        return np.zeros_like(waves["time"])
    if net not in waves:
        raise StressError(f"no waveform for node {net}")
    return waves[net]


def is_fuse(device):
    path, kind, parent, _ = device
    return kind == "lv" and parent == "otp_cell" and path.rsplit(".", 1)[1] in ("xfbl", "xfblb")


def fuse_stress(gate, drain, source, body, thresholds):
    """Largest oxide or junction voltage of a fuse over time."""
    worst = np.zeros_like(gate)
    for node in (drain, source):
        oxide = np.abs(gate - node)
        threshold = np.interp(node - body, VT_BODY, thresholds)
        flat = np.where(gate - node < threshold, np.abs(gate - body), 0.0)
        junction = np.abs(node - body)
        worst = np.maximum(worst, np.maximum(oxide, np.maximum(flat, junction)))
    return worst


def device_stress(terminals):
    """Largest voltage between any two terminals over time."""
    worst = np.zeros_like(terminals[0])
    for first in range(len(terminals)):
        for second in range(first + 1, len(terminals)):
            worst = np.maximum(worst, np.abs(terminals[first] - terminals[second]))
    return worst


def device_table(devices, waves, corner, exempt=(), start=0.0):
    """Each device's class, worst voltage and its time from `start` on: {path: (group, volts, time)}."""
    if corner not in VT_INVERSION:
        raise StressError(f"no fuse threshold for corner {corner!r}")
    if start >= waves["time"][-1]:
        raise StressError(f"the run ends before {start:g} s")
    window = waves["time"] >= start
    waves = {name: values[window] for name, values in waves.items()}
    time = waves["time"]
    table = {}
    for device in devices:
        path, kind, _, nets = device
        if path in exempt:
            continue
        terminals = [voltage(waves, net) for net in nets]
        if is_fuse(device):
            group = "fuse"
            stress = fuse_stress(terminals[1], terminals[0], terminals[2], terminals[3],
                                 VT_INVERSION[corner])
        else:
            group = kind
            stress = device_stress(terminals)
        index = int(np.argmax(stress))
        table[path] = (group, float(stress[index]), float(time[index]))
    return table


def measure(devices, waves, corner, exempt=(), start=0.0):
    """Worst voltage of each class: {'fuse': (volts, path, time), 'lv': ..., 'hv': ...}."""
    worst = {"fuse": (0.0, "", 0.0), "lv": (0.0, "", 0.0), "hv": (0.0, "", 0.0)}
    for path, (group, volts, time) in device_table(devices, waves, corner, exempt, start).items():
        if volts > worst[group][0]:
            worst[group] = (volts, path, time)
    return worst


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (35n, 1.5u, 2meg)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise StressError(f"not a number: {text!r}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise StressError(f"not a number: {text!r}")
    return value * SUFFIXES.get(match.group(2) or "", 1.0)


def program_start(params):
    """Program mode begins when PGM rises; the power-up before it is not judged."""
    if "t_pgm_up" not in params:
        raise StressError("the deck sets no t_pgm_up")
    return spice_number(params["t_pgm_up"])


def broken_fuses(params, under="xdut"):
    """Fuses the bench breaks: row prog_row, the BL side where prog_word has a 1."""
    try:
        row = int(float(params["prog_row"]))
        word = int(float(params["prog_word"]))
    except (KeyError, ValueError):
        raise StressError("the deck sets no numeric prog_row and prog_word")
    if not 0 <= row < 16 or not 0 <= word < 256:
        raise StressError(f"prog_row {row} or prog_word {word} out of range")
    return {f"{under}.xcol{column}.xr{row}." + ("xfbl" if word >> column & 1 else "xfblb")
            for column in range(8)}


# program bench

def report(name, result, group):
    volts, path, time = result[group]
    print(f"{name} = {volts:.3f}")
    print(f"  worst {group} device {path} at {time * 1e9:.2f} ns")


def program(folder, devices, params, corner):
    """Row prog_row broken to prog_word: fuse, lv and hv figures from PGM rising on."""
    broken = broken_fuses(params)
    start = program_start(params)
    result = measure(devices, read_raw(os.path.join(folder, "program.raw")), corner, broken, start)
    print(f"stress: {len(devices)} devices, {len(broken)} fuses broken")
    report("fuse_max_v", result, "fuse")
    report("lv_max_v", result, "lv")
    report("hv_max_v", result, "hv")


def supply(folder, devices, params, corner):
    """Supply-order cases: every fuse with VPP ramped early, lv devices on a late exit."""
    start = program_start(params)
    order = measure(devices, read_raw(os.path.join(folder, "supply_order.raw")), corner, (), start)
    leaving = measure(devices, read_raw(os.path.join(folder, "supply_exit.raw")), corner, (), start)
    print(f"stress: {len(devices)} devices, no fuse broken")
    report("order_fuse_max_v", order, "fuse")
    report("exit_lv_max_v", leaving, "lv")


BENCHES = {"program": program, "supply": supply}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES), help="the bench whose raw files are read")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding run.sp and the raw files (default: $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner of the run, for the fuse threshold (default: $SIGNOFF_CORNER)")
    args = parser.parse_args(argv)
    if not args.dir or not args.corner:
        print("stress: no run folder or corner; set SIGNOFF_DIR and SIGNOFF_CORNER or give --dir and --corner",
              file=sys.stderr)
        return 2

    try:
        subckts, top, params = parse_netlist(os.path.join(args.dir, "run.sp"))
        devices = flatten(subckts, top)
        BENCHES[args.bench](args.dir, devices, params, args.corner)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
