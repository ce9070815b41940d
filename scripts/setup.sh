#!/usr/bin/env bash
# Set-up on a fresh machine: the packages the benches and tests use.
# The simulators (ngspice with its Icarus bridge ivlng, Icarus Verilog,
# Verilator), the OpenROAD flow and signoff come with the machine; this
# script checks them and fails plainly when one is missing, and installs
# what the package registries give.
set -euo pipefail

need_apt=()
for cmd in make patch; do
  command -v "$cmd" >/dev/null 2>&1 || need_apt+=("$cmd")
done
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi

python3 -c 'import numpy' 2>/dev/null || python3 -m pip install -q numpy
python3 -c 'import pytest' 2>/dev/null || python3 -m pip install -q pytest

missing=0
for cmd in ngspice iverilog vvp verilator yosys openroad magic netgen klayout signoff; do
  if ! command -v "$cmd" >/dev/null 2>&1; then
    echo "setup: $cmd is not on PATH; daprsa needs it" >&2
    missing=1
  fi
done
ivl=$(dirname "$(dirname "$(command -v ngspice)")")/lib/ngspice/ivlng.so
if [ ! -e "$ivl" ]; then
  echo "setup: ngspice has no Icarus bridge ($ivl); the convert bench needs it" >&2
  missing=1
fi
if [ ! -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ]; then
  echo "setup: the OpenROAD flow scripts are not at \$FLOW_HOME; the flow bench needs them" >&2
  missing=1
fi
exit $missing
