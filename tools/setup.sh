#!/usr/bin/env bash
# Installs what the benches and tests use. ngspice, the SG13G2 kit and signoff come with the machine.
set -euo pipefail

if ! command -v make >/dev/null || ! command -v python3 >/dev/null; then
  apt-get update -qq
  apt-get install -y -qq make python3 python3-numpy
fi

if ! python3 -c 'import numpy' 2>/dev/null; then
  python3 -m pip install --quiet numpy
fi

# the datasheet's plots
if ! python3 -c 'import matplotlib' 2>/dev/null; then
  python3 -m pip install --quiet matplotlib
fi

if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" ]; then
  echo "setup: the IHP SG13G2 kit was not found under \$PDK_ROOT/ihp-sg13g2" >&2
  exit 1
fi
# iverilog, vvp, yosys and openroad serve the sequencer's bench and flow
for tool in ngspice signoff klayout iverilog vvp yosys openroad; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not on PATH, and the benches cannot run without it" >&2
    exit 1
  fi
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "setup: the stock OpenROAD flow was not found at \$FLOW_HOME" >&2
  exit 1
fi
