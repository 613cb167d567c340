#!/usr/bin/env python3
"""Take the power-on load controller and its sequencer through the stock flow and print its routing and slack figures."""

import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DESIGN = "otp_ctrl"
PLATFORM = "ihp-sg13g2"

CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def parse_route_violations(report_text, log_text):
    """Violations in the detailed router's report, which must agree with the last count in its log."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    in_report = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if in_report != int(counts[-1]):
        raise FlowError(f"the router's report lists {in_report} violations and its log {counts[-1]}")
    return in_report


def parse_worst_slack(text, check):
    """The one 'worst slack max|min X' line of an OpenSTA log, in ns."""
    values = re.findall(r"^worst slack " + check + r"\s+(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{len(values)} 'worst slack {check}' lines in the timing log")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"worst slack {check} '{values[0]}' is not a number") from None
    if not math.isfinite(value) or abs(value) > 1.0e3:
        raise FlowError(f"worst slack {check} {values[0]} means no path was timed")
    return value


def worst(slacks):
    """The smallest slack of a corner-to-value mapping, with its corner."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def run(command, log_path, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=env)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        sys.stderr.write(text[-4000:])
        raise FlowError(f"{' '.join(command[:2])} exited with {result.returncode} (log {log_path})")
    return text


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the stock flow")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    platform_dir = os.path.join(flow_home, "platforms", PLATFORM)

    # the flow writes only under build/flow
    work = os.path.join(ROOT, "build", "flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}"],
        os.path.join(work, "make.log"))

    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    odb = os.path.join(results, "6_final.odb")
    for path in (odb, os.path.join(results, "6_final.gds")):
        if not os.path.isfile(path):
            raise FlowError(f"{path} is missing")

    violations = parse_route_violations(read(os.path.join(reports, "5_route_drc.rpt")),
                                        read(os.path.join(logs, "5_2_route.log")))

    # one corner a session
    setup, hold = {}, {}
    for corner, lib in CORNER_LIBS.items():
        env = dict(os.environ,
                   TIMING_ODB=odb,
                   TIMING_LIB=os.path.join(platform_dir, "lib", lib),
                   TIMING_SDC=os.path.join(ROOT, "flow", "constraint.sdc"),
                   TIMING_RCX=os.path.join(platform_dir, "rcx_patterns.rules"),
                   TIMING_SPEF=os.path.join(work, f"timing_{corner}.spef"))
        for key in ("TIMING_LIB", "TIMING_SDC", "TIMING_RCX"):
            if not os.path.isfile(env[key]):
                raise FlowError(f"{env[key]} is missing")
        text = run(["openroad", "-no_init", "-threads", "1", "-exit", os.path.join(ROOT, "flow", "timing.tcl")],
                   os.path.join(work, f"timing_{corner}.log"), env)
        setup[corner] = parse_worst_slack(text, "max")
        hold[corner] = parse_worst_slack(text, "min")
        print(f"{corner} corner: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(setup)[1]:.4f}")
    print(f"hold_slack_ns = {worst(hold)[1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
