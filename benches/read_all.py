#!/usr/bin/env python3
"""The 16-word read of otp128 as four decks of four words, run side by side.

Each deck is benches/read_all.sp with its own part of the read schedule
(benches/patterns/read_all_N.inc, all sixteen rows programmed in every part). The
decks take the corner's models from $SIGNOFF_HEADER, the bench's cell from
$SIGNOFF_NETLIST, the project's other cells from cells/ and the kit's standard
cells from the kit. The figures are the sums over the parts.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURES = ("bit_errors", "fuses_live")
FAILED = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|\bfailed!", re.I | re.M)


class BenchError(Exception):
    pass


def subcircuits(path):
    text = pathlib.Path(path).read_text()
    return {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", text, re.I | re.M)}


def cell_includes(netlist):
    """Project cells that neither the bench's netlist nor benches/macro.inc brings in."""
    defined = subcircuits(netlist)
    macro = (BENCHES / "macro.inc").read_text()
    levels = {pathlib.Path(name).stem for name in re.findall(r"^\.include\s+(\S+)", macro, re.M)}
    return [path for path in sorted((ROOT / "cells").glob("*.spice"))
            if path.stem not in defined and path.stem not in levels]


def deck(part, header, netlist, kit):
    """One deck: the header, the cells, and read_all.sp with its part's pattern."""
    body = (BENCHES / "read_all.sp").read_text().splitlines()
    title, body = body[0], body[1:]
    lines = [f"{title}, part {part}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in cell_includes(netlist)]
    lines.append(f".include {kit}")
    for line in body:
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            name = match.group(1).replace("read_all_0.inc", f"read_all_{part}.inc")
            line = f".include {BENCHES / name}"
        lines.append(line)
    return "\n".join(lines) + "\n.end\n"


def figures(log):
    text = log.read_text(errors="replace")
    failed = FAILED.search(text)
    if failed:
        raise BenchError(f"{log}: {failed.group(0).strip()}")
    result = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{log}: {name} printed {len(found)} times")
        result[name] = float(found[0])
    return result


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        kit = pathlib.Path(os.environ["PDK_ROOT"]) / STDCELLS
    except KeyError as missing:
        print(f"read_all: {missing.args[0]} is not set; run this bench through signoff", file=sys.stderr)
        return 2

    parts = sorted(BENCHES.glob("patterns/read_all_*.inc"))
    runs = []
    try:
        if not kit.is_file():
            raise BenchError(f"no standard-cell netlist at {kit}")
        if len(parts) < 2:
            raise BenchError("fewer than two read_all patterns; run benches/fusemap.py")
        for part in range(len(parts)):
            path = folder / f"part{part}.sp"
            path.write_text(deck(part, header, netlist, kit))
            log = open(folder / f"part{part}.log", "w")
            runs.append((subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log,
                                          stderr=subprocess.STDOUT), log, folder / f"part{part}.log"))

        totals = dict.fromkeys(FIGURES, 0.0)
        for part, (process, log, path) in enumerate(runs):
            status = process.wait()
            log.close()
            if status:
                raise BenchError(f"{path}: ngspice exited with {status}")
            for name, value in figures(path).items():
                print(f"{name}_part{part} = {value:g}")
                totals[name] += value
    except (BenchError, OSError) as error:
        print(f"read_all: {error}", file=sys.stderr)
        return 1
    finally:
        for process, log, _ in runs:
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()

    for name, value in totals.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
