#!/usr/bin/env python3
"""Device voltages of otp128 in program mode, from the program bench's waveforms.

Every sg13_lv and sg13_hv device below the macro instance is found by flattening the deck
that ngspice ran, and its terminal voltages are taken from the raw file that the deck wrote.
ngspice's own expanded listing would name the devices too, but it copies every model card
into each instance and runs to hundreds of megabytes for the macro, so the deck is read here.

An ordinary device is judged on the largest voltage between any two of its terminals.

An array fuse is an sg13_lv nMOS whose drain and source are one net, the fuse node N, and
whose gate is on a row's FG net. It is judged on its oxide and its junction:

    V_ox = max(|V_G - V_N|, V_B - V_G)
    V_j  = |V_N - V_B|

The gate overlaps always see V_G - V_N, and so does the channel once it is inverted. With
drain and source on a biased node the surface inverts only near 2 phi_F + V_NB, and until
then a gate above the body leaves the oxide just the depletion charge's share, well under a
volt here, so V_G - V_B above the body does not count. A gate below the body accumulates the
surface and the whole V_B - V_G lies across the oxide. The fuses that the bench breaks are
those whose node a breakdown resistor (rbreak...) reaches, and they are not judged.
Kit resistors and capacitors are not judged.
"""

import argparse
import collections
import os
import re
import sys

import numpy as np

DEVICES = {
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
}
PASSIVES = {"rppd", "rhigh", "rsil", "cap_cmim", "cparasitic"}
GROUND = {"0", "gnd"}

MACRO = "xdut"
ROWS = 16
ARRAY_FUSES = 256
BREAKDOWN = "rbreak"

# a resistor on a fuse node carries current once its drop passes this
CARRYING_V = 0.05


class StressError(Exception):
    pass


Device = collections.namedtuple("Device", "path model nets")
Resistor = collections.namedtuple("Resistor", "name nodes")


def kind(device):
    return DEVICES[device.model]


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


def tokens(line):
    """Words of an element line, with parameters joined up (w = 1u, r={a ? b : c})."""
    text = line.lower()
    text = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match.group(0)), text)
    text = re.sub(r"'[^']*'", lambda match: re.sub(r"\s+", "", match.group(0)), text)
    text = re.sub(r"\s*=\s*", "=", text)
    return text.split()


def parse_netlist(path):
    """Subcircuits, top-level instances and resistors, and parameters of a deck."""
    return parse_netlist_lines(read_lines(path))


def parse_netlist_lines(lines):
    subckts = {}
    top = []
    resistors = []
    params = {}
    current = None
    for line in lines:
        words = tokens(line)
        word = words[0]
        if word == ".subckt":
            if current is not None:
                raise StressError(f".subckt {words[1]} inside {current[0]}")
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            current = (words[1], ports, [])
        elif word.startswith(".ends"):
            if current is None:
                raise StressError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif word == ".param":
            for name, value in re.findall(r"(\w+)=(\S+)", " ".join(words[1:])):
                params[name] = value
        elif word[0] in "xm":
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) < 2:
                raise StressError(f"instance without nodes: {line}")
            instance = (word, nodes[:-1], nodes[-1])
            (current[2] if current else top).append(instance)
        elif word[0] == "r" and current is None:
            nodes = [w for w in words[1:3]]
            if len(nodes) != 2 or "=" in nodes[1]:
                raise StressError(f"resistor without two nodes: {line}")
            resistors.append(Resistor(word, tuple(ground(node) for node in nodes)))
    if current is not None:
        raise StressError(f".subckt {current[0]} has no .ends")
    return subckts, top, resistors, params


def ground(node):
    return "0" if node in GROUND else node


def flatten(subckts, top, under=MACRO):
    """Every device below the top instance `under`, as a Device with its nets."""
    devices = []

    def walk(instances, prefix, mapping):
        for name, nodes, model in instances:
            path = f"{prefix}.{name}" if prefix else name
            nets = [resolve(node, prefix, mapping) for node in nodes]
            if model in DEVICES:
                if len(nets) != 4:
                    raise StressError(f"{path}: {model} needs d g s b")
                devices.append(Device(path, model, nets))
            elif model in PASSIVES:
                continue
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(nets):
                    raise StressError(f"{path}: {model} has {len(ports)} ports, given {len(nets)}")
                walk(body, path, dict(zip(ports, nets)))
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
    walk(chosen, "", {})
    if not devices:
        raise StressError("no sg13_lv or sg13_hv device found")
    return devices


# fuses

def array_fuses(devices, under=MACRO, expected=ARRAY_FUSES):
    """Paths of the array fuses: lv nMOS with drain on source and gate on a row's FG net."""
    gates = {f"{under}.fg{row}" for row in range(ROWS)}
    fuses = {device.path for device in devices
             if device.model == "sg13_lv_nmos" and device.nets[0] == device.nets[2]
             and device.nets[1] in gates}
    if len(fuses) != expected:
        raise StressError(f"found {len(fuses)} array fuses, expected {expected}")
    return fuses


def broken_fuses(devices, fuses, resistors):
    """Array fuses whose node a breakdown resistor reaches, one to each resistor."""
    nodes = {device.nets[0]: device.path for device in devices if device.path in fuses}
    broken = set()
    for resistor in resistors:
        if not resistor.name.startswith(BREAKDOWN):
            continue
        reached = [nodes[node] for node in resistor.nodes if node in nodes]
        if len(reached) != 1:
            raise StressError(f"{resistor.name} reaches {len(reached)} array fuse nodes, not one")
        broken.add(reached[0])
    if not broken:
        raise StressError("the deck has no breakdown resistor")
    return broken


def carrying(resistors, waves, start):
    """Resistors with a voltage across them after `start`; one on a stray node has none."""
    window = waves["time"] >= start
    if not window.any():
        raise StressError(f"the run ends before {start:g} s")
    count = 0
    for resistor in resistors:
        first, second = (voltage(waves, node)[window] for node in resistor.nodes)
        if np.max(np.abs(first - second)) > CARRYING_V:
            count += 1
    return count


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
            count = _count(header, "no. variables", path)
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

    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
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


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no readable {key!r} in the header")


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


def well_dip(waves, well, supplies, start=0.0, end=None):
    """Largest depth of the well below the higher of its supplies in [start, end), with its time."""
    time = waves["time"]
    window = (time >= start) & (time < (np.inf if end is None else end))
    if not window.any():
        raise StressError(f"no point of the run lies in the window from {start:g} s")
    highest = np.max([voltage(waves, net)[window] for net in supplies], axis=0)
    depth = highest - voltage(waves, well)[window]
    index = int(np.argmax(depth))
    return float(depth[index]), float(time[window][index])


def fuse_stress(gate, drain, source, body):
    """Largest oxide or junction voltage of a fuse over time."""
    worst = np.maximum(body - gate, 0.0)
    for node in (drain, source):
        worst = np.maximum(worst, np.abs(gate - node))
        worst = np.maximum(worst, np.abs(node - body))
    return worst


def device_stress(terminals):
    """Largest voltage between any two terminals over time."""
    worst = np.zeros_like(terminals[0])
    for first in range(len(terminals)):
        for second in range(first + 1, len(terminals)):
            worst = np.maximum(worst, np.abs(terminals[first] - terminals[second]))
    return worst


def device_table(devices, waves, fuses=(), exempt=(), start=0.0, end=None):
    """Each device's group, worst voltage and its time in [start, end): {path: (group, volts, time)}."""
    time = waves["time"]
    window = (time >= start) & (time < (np.inf if end is None else end))
    if not window.any():
        raise StressError(f"no point of the run lies in the window from {start:g} s")
    table = {}
    for device in devices:
        if device.path in exempt:
            continue
        terminals = [voltage(waves, net)[window] for net in device.nets]
        if device.path in fuses:
            group = "fuse"
            stress = fuse_stress(terminals[1], terminals[0], terminals[2], terminals[3])
        else:
            group = kind(device)
            stress = device_stress(terminals)
        index = int(np.argmax(stress))
        table[device.path] = (group, float(stress[index]), float(time[window][index]))
    return table


def measure(devices, waves, fuses=(), exempt=(), start=0.0, end=None):
    """Worst voltage of each group: {'fuse': (volts, path, time), 'lv': ..., 'hv': ...}."""
    worst = {"fuse": (0.0, "", 0.0), "lv": (0.0, "", 0.0), "hv": (0.0, "", 0.0)}
    for path, (group, volts, time) in device_table(devices, waves, fuses, exempt, start, end).items():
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


def moment(params, name):
    if name not in params:
        raise StressError(f"the deck sets no {name}")
    return spice_number(params[name])


# program bench

def report(name, result, group):
    volts, path, time = result[group]
    print(f"{name} = {volts:.3f}")
    print(f"  worst {group} device {path} at {time * 1e9:.2f} ns")


def program(folder):
    """Program mode from PGM rising to the read back, and the supply-order windows in it."""
    subckts, top, resistors, params = parse_netlist(os.path.join(folder, "run.sp"))
    devices = flatten(subckts, top)
    fuses = array_fuses(devices)
    broken = broken_fuses(devices, fuses, resistors)
    waves = read_raw(os.path.join(folder, "program.raw"))

    pgm_up, pgm_down = moment(params, "t_pgm_up"), moment(params, "t_pgm_down")
    order, order_end = moment(params, "t_order"), moment(params, "t_vbl_up")
    exit_read, final = moment(params, "t_exit_read"), moment(params, "t_final")
    if not pgm_up <= order < order_end < pgm_down < exit_read < final:
        raise StressError("the deck's windows are out of order")

    mode = measure(devices, waves, fuses, broken, pgm_up, final)
    print(f"stress: {len(devices)} devices, {len(fuses)} array fuses, {len(broken)} broken")
    report("fuse_max_v", mode, "fuse")
    report("lv_max_v", measure(devices, waves, fuses, broken, pgm_up, pgm_down), "lv")
    report("hv_max_v", mode, "hv")

    report("order_fuse_max_v", measure(devices, waves, fuses, (), order, order_end), "fuse")
    report("exit_lv_max_v", measure(devices, waves, fuses, broken, pgm_down, exit_read), "lv")
    report("exit_read_lv_max_v", measure(devices, waves, fuses, broken, exit_read, final), "lv")

    print(f"fuses_carrying = {carrying(resistors, waves, moment(params, 't_break'))}")

    # both edges of program mode: the ties hand over as PGM rises, and the bitline reset
    # and the isolation switch as hold falls
    dip, moment_of_dip = well_dip(waves, f"{MACRO}.vwell", ("vdd", "vbl"), pgm_up, final)
    print(f"vwell_dip_v = {dip:.3f}")
    print(f"  deepest at {moment_of_dip * 1e9:.2f} ns")


MISORDER_CASES = (
    ("PSTB raised 35 ns before a ramp", "t_pstb_c", "t_pstb_b"),
    ("PSTB raised 20 ns before a ramp", "t_pstb_b", "t_vpp_a"),
    ("PSTB raised as a ramp starts", "t_vpp_a", "t_vpp_e"),
    ("PSTB raised as a ramp ends", "t_vpp_e", "t_vpp_d"),
    ("PSTB raised and lowered at the program voltage", "t_vpp_d", "t_pgm_down"),
    ("PGM lowered at the program voltage, and the exit", "t_pgm_down", "t_read"),
)


def misorder(folder):
    """Program mode under the tester's misordered strobes, from PGM rising to the read back."""
    subckts, top, resistors, params = parse_netlist(os.path.join(folder, "run.sp"))
    devices = flatten(subckts, top)
    fuses = array_fuses(devices)
    broken = broken_fuses(devices, fuses, resistors)
    waves = read_raw(os.path.join(folder, "misorder.raw"))

    bounds = [moment(params, "t_pgm_up")] + [moment(params, start) for _, start, _ in MISORDER_CASES]
    bounds.append(moment(params, "t_read"))
    if bounds != sorted(bounds) or len(set(bounds)) != len(bounds):
        raise StressError("the deck's windows are out of order")

    mode = measure(devices, waves, fuses, broken, bounds[0], bounds[-1])
    print(f"stress: {len(devices)} devices, {len(fuses)} array fuses, {len(broken)} strobed again")
    report("fuse_max_v", mode, "fuse")
    report("hv_max_v", mode, "hv")
    report("lv_max_v", mode, "lv")
    for label, start, end in MISORDER_CASES:
        case = measure(devices, waves, fuses, broken, moment(params, start), moment(params, end))
        print(f"  {label}: fuse {case['fuse'][0]:.3f} V, sg13_hv {case['hv'][0]:.3f} V, sg13_lv {case['lv'][0]:.3f} V")

    print(f"fuses_carrying = {carrying(resistors, waves, moment(params, 't_final'))}")


BENCHES = {"program": program, "misorder": misorder}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES), help="the bench whose raw file is read")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding run.sp and the raw file (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("stress: no run folder; set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2

    try:
        BENCHES[args.bench](args.dir)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
