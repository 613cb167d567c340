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
import time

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


def printed(text, name):
    """The one value that a log prints as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[0]}") from None


def check_log(path):
    text = pathlib.Path(path).read_text(errors="replace")
    failed = FAILED.search(text)
    if failed:
        raise BenchError(f"{path}: {failed.group(0).strip()}")
    return text


def run_all(decks, folder, workers):
    """Run ngspice on each deck, at most 'workers' at a time, and return each deck's log text."""
    pending = list(decks)
    running, logs = {}, {}
    try:
        while pending or running:
            while pending and len(running) < workers:
                name = pending.pop(0)
                log = open(folder / f"{name}.log", "w")
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT)
                running[name] = (process, log)
            for name, (process, log) in list(running.items()):
                if process.poll() is not None:
                    log.close()
                    del running[name]
                    if process.returncode:
                        raise BenchError(f"{name}.log: ngspice exited with {process.returncode}")
                    logs[name] = check_log(folder / f"{name}.log")
            time.sleep(0.2)
    finally:
        for process, log in running.values():
            process.kill()
            process.wait()
            log.close()
    return logs


def figures(text, name):
    try:
        return {figure: printed(text, figure) for figure in FIGURES}
    except BenchError as error:
        raise BenchError(f"{name}.log: {error}") from None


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
    try:
        if not kit.is_file():
            raise BenchError(f"no standard-cell netlist at {kit}")
        if len(parts) < 2:
            raise BenchError("fewer than two read_all patterns; run benches/fusemap.py")
        names = [f"part{part}" for part in range(len(parts))]
        for part, name in enumerate(names):
            (folder / f"{name}.sp").write_text(deck(part, header, netlist, kit))
        logs = run_all(names, folder, len(names))

        totals = dict.fromkeys(FIGURES, 0.0)
        for part, name in enumerate(names):
            for figure, value in figures(logs[name], name).items():
                print(f"{figure}_part{part} = {value:g}")
                totals[figure] += value
    except (BenchError, OSError) as error:
        print(f"read_all: {error}", file=sys.stderr)
        return 1

    for name, value in totals.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
