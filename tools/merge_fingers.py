#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one instance each, with m.

A drawn block's wide devices are drawn as fingers, and the extraction gives each finger
its own instance. Fingers of one model, width and length with the same gate, body and
drain-source pair are one device: they are written as the first finger with m set to
their count and with the mean of their junction areas and perimeters, so m times each
equals the fingers' total. Every other line, the capacitors included, is kept as it is.
"""
import argparse
import collections
import sys

JUNCTIONS = ("ad", "as", "pd", "ps")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def number(text):
    scale = SUFFIXES.get(text[-1:].lower())
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise MergeError(f"not a number: {text!r}") from None


def device(line):
    """(name, nets, model, params) of a four-terminal instance line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX" or len(fields) < 6:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"unexpected field {field!r} in {line.strip()!r}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    if "m" in params:
        raise MergeError(f"{fields[0]} already has m")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    """The netlist lines with parallel fingers merged, and the counts before and after."""
    groups = collections.OrderedDict()
    order = []
    for index, line in enumerate(lines):
        parsed = device(line)
        if parsed is None:
            order.append(("line", line))
            continue
        name, (drain, gate, source, body), model, params = parsed
        shape = tuple(sorted((key, value) for key, value in params.items() if key not in JUNCTIONS))
        key = (model, frozenset((drain, source)), gate, body, shape)
        if key not in groups:
            groups[key] = []
            order.append(("device", key))
        groups[key].append(parsed)
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        fingers = groups[item]
        name, nets, model, params = fingers[0]
        params = dict(params)
        for key in JUNCTIONS:
            if key in params:
                mean = sum(number(finger[3][key]) for finger in fingers) / len(fingers)
                params[key] = f"{mean:.6g}"
        if len(fingers) > 1:
            params["m"] = str(len(fingers))
        fields = [name] + nets + [model] + [f"{key}={value}" for key, value in params.items()]
        out.append(" ".join(fields) + "\n")
    before = sum(len(fingers) for fingers in groups.values())
    return out, before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target", help="netlist with the fingers merged")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{args.source} holds no subcircuit")
        out, before, after = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.writelines(out)
    print(f"merge_fingers: {args.source}: {before} instances as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
