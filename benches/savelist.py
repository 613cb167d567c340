#!/usr/bin/env python3
"""Write the programmed fuses and the saved node list of the program and misorder benches.

program_fuses.inc holds the resistors that stand for programmed fuses: row 4 programmed
earlier and row 5 broken during the run. misorder_fuses.inc holds row 4 alone, as the
word that the misorder bench strobes again with its own data, so its broken fuses are the
ones being broken there. program_save.inc, which serves both benches, holds every node of every
sg13_lv and sg13_hv device below xdut, found by flattening the bench with the project's
cells and the kit's standard cells, so the compact models' inner nodes stay out of the
raw file.
"""
import os
import pathlib
import re
import sys

import stress
from fusemap import fuse_node

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
GENERATED = ("program_fuses.inc", "misorder_fuses.inc", "program_save.inc")

# the macro benches simulate the drawn blocks extracted, and each is flat (xr5/fbl is xr5_fbl)
DRAWN = re.compile(r"(xdut\.xcol\d+|xdut\.xrow\d+|xdut\.xpgm\d+|xdut\.xtiming\.xrepdrv)\.(.+)")

EARLIER = (4, 0x3C)
BROKEN = (5, 0xA5)


def programmed():
    """Resistor lines for the earlier-programmed row and for the row the bench breaks."""
    row, word = EARLIER
    lines = [f"* row {row} programmed earlier to 0x{word:02X}"]
    for column in range(8):
        lines.append(f"rold{column} {fuse_node(row, column, word >> column & 1)} xdut.fg{row} 100k")
    row, word = BROKEN
    lines.append(f"* row {row} broken to 0x{word:02X} between the two pulses, while PSTB is low and VPP is at VDD")
    for column in range(8):
        lines.append(f"rbreak{column} {fuse_node(row, column, word >> column & 1)} xdut.fg{row}"
                     " r={time < t_break ? 1e15 : 100k}")
    return lines


def restrobed():
    """Resistor lines for the earlier-programmed row, broken again by every strobe of the misorder bench."""
    row, word = EARLIER
    lines = [f"* row {row} programmed earlier to 0x{word:02X} and strobed again with the same data"]
    for column in range(8):
        lines.append(f"rbreak{column} {fuse_node(row, column, word >> column & 1)} xdut.fg{row} 100k")
    return lines


def extracted(net):
    """A net of a drawn block's schematic under the name that its flat extraction gives it."""
    match = DRAWN.fullmatch(net)
    return f"{match.group(1)}.{match.group(2).replace('.', '_')}" if match else net


def nodes(bench, cells, kit_cells, resistors):
    lines = stress.read_lines(bench, skip=set(GENERATED))
    subckts, top, _, _ = stress.parse_netlist_lines(lines)
    for path in list(cells) + [kit_cells]:
        extra, _, _, _ = stress.parse_netlist_lines(stress.read_lines(path, title=False))
        for name, body in extra.items():
            subckts.setdefault(name, body)
    found = set()
    for device in stress.flatten(subckts, top):
        found.update(extracted(net) for net in device.nets if net != "0")
    _, _, programmed_resistors, _ = stress.parse_netlist_lines(resistors)
    for resistor in programmed_resistors:
        found.update(node for node in resistor.nodes if node != "0")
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
    resistors = programmed()
    try:
        found = nodes(str(root / "benches" / "program.sp"), [str(path) for path in cells],
                      os.path.join(kit, STDCELLS), [line for line in resistors if not line.startswith("*")])
    except stress.StressError as error:
        print(f"savelist: {error}", file=sys.stderr)
        return 1

    output = pathlib.Path(argv[1])
    output.mkdir(parents=True, exist_ok=True)
    header = "* {} of the program bench, written by benches/savelist.py"
    (output / "program_fuses.inc").write_text("\n".join([header.format("programmed fuses")] + resistors) + "\n")
    misorder = "* programmed fuses of the misorder bench, written by benches/savelist.py"
    (output / "misorder_fuses.inc").write_text("\n".join([misorder] + restrobed()) + "\n")
    lines = [header.format("nodes saved")]
    for start in range(0, len(found), 6):
        lines.append(".save " + " ".join(f"v({node})" for node in found[start:start + 6]))
    lines.append(".save i(vdd) i(vpp) i(vbl)")
    (output / "program_save.inc").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
