#!/usr/bin/env python3
"""Write the node list that the program bench saves for the stress measurement.

The list holds every node of every sg13_lv and sg13_hv device below xdut, found by
flattening the bench with the project's cells and the kit's standard cells. Saving
these alone keeps the internal nodes of the compact models out of the raw files.
"""
import os
import pathlib
import sys

import stress

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def nodes(bench, cells, kit_cells):
    # the list being written is itself included by the bench
    lines = stress.read_lines(bench, skip={"program_save.inc"})
    subckts, top, _ = stress.parse_netlist_lines(lines)
    for path in list(cells) + [kit_cells]:
        extra, _, _ = stress.parse_netlist_lines(stress.read_lines(path, title=False))
        for name, body in extra.items():
            subckts.setdefault(name, body)
    found = set()
    for _, _, _, nets in stress.flatten(subckts, top):
        found.update(net for net in nets if net != "0")
    return sorted(found)


def main(argv):
    if len(argv) != 2:
        print("usage: savelist.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    root = pathlib.Path(__file__).resolve().parent.parent
    kit = os.environ.get("PDK_ROOT")
    if not kit or not os.path.isfile(os.path.join(kit, STDCELLS)):
        print("savelist: the SG13G2 standard-cell netlist was not found under $PDK_ROOT", file=sys.stderr)
        return 1
    cells = sorted((root / "cells").glob("otp_*.spice"))
    try:
        found = nodes(str(root / "benches" / "program.sp"), [str(path) for path in cells],
                      os.path.join(kit, STDCELLS))
    except stress.StressError as error:
        print(f"savelist: {error}", file=sys.stderr)
        return 1

    output = pathlib.Path(argv[1])
    output.mkdir(parents=True, exist_ok=True)
    lines = ["* nodes saved by the program bench, written by benches/savelist.py"]
    for start in range(0, len(found), 6):
        lines.append(".save " + " ".join(f"v({node})" for node in found[start:start + 6]))
    (output / "program_save.inc").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
