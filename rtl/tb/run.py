#!/usr/bin/env python3
"""Run the sequencer's and the controller's Icarus benches and print their failure and unknown-output counts."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))

SOURCES = ["rtl/otp128_model.sv", "rtl/otp_margin_seq.sv", "rtl/otp_ctrl.sv"]
INCLUDES = ["rtl/tb/sequencer_dut.svh", "rtl/tb/ctrl_dut.svh"]

# top, source, count in its log, figure printed
BENCHES = [
    ("otp_margin_seq_tb", "rtl/tb/otp_margin_seq_tb.sv", "failures", "failures"),
    ("otp_margin_seq_reset_tb", "rtl/tb/otp_margin_seq_reset_tb.sv", "unknown_outputs", "unknown_outputs"),
    ("otp_ctrl_tb", "rtl/tb/otp_ctrl_tb.sv", "failures", "controller_failures"),
    ("otp_ctrl_reset_tb", "rtl/tb/otp_ctrl_reset_tb.sv", "unknown_outputs", "controller_unknown_outputs"),
]


class BenchError(Exception):
    pass


def parse_count(text, name):
    """Return the one non-negative count printed as 'name = N' in a simulation log."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$")
    values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise BenchError(f"no '{name} = N' line in the log")
    if len(values) > 1:
        raise BenchError(f"'{name}' printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run(command, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        log.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log_path})")
    return result.stdout


def main():
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "sequencer")
    os.makedirs(out, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for path in SOURCES + INCLUDES + [bench for _, bench, _, _ in BENCHES]:
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise BenchError(f"{path} is missing")

    figures = {}
    for top, bench, count, figure in BENCHES:
        image = os.path.join(out, top + ".vvp")
        run(["iverilog", "-g2012", "-I", "rtl/tb", "-o", image, "-s", top] + SOURCES + [bench],
            os.path.join(out, top + ".compile.log"))
        text = run(["vvp", "-n", image], os.path.join(out, top + ".log"))
        figures[figure] = parse_count(text, count)

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"sequencer bench: {error}")
