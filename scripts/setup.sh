#!/usr/bin/env bash
# Tool set-up
set -euo pipefail

# Install missing Debian packages
missing=()
command -v ngspice >/dev/null || missing+=(ngspice)
command -v python3 >/dev/null || missing+=(python3)
command -v iverilog >/dev/null || missing+=(iverilog)
command -v yosys >/dev/null || missing+=(yosys)
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]}"
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

# Install the klayout Python module where no Python has it
if ! "${PYTHON_EXE:-python3}" -c 'import klayout.db' 2>/dev/null && ! python3 -c 'import klayout.db' 2>/dev/null; then
  echo "setup: installing the klayout Python module"
  python3 -m pip install -q klayout
fi

# Install matplotlib for the datasheet plots where python3 lacks it
if ! python3 -c 'import matplotlib' 2>/dev/null; then
  echo "setup: installing the matplotlib Python module"
  python3 -m pip install -q matplotlib
fi

# Check the sign-off command and the PDK
if ! command -v signoff >/dev/null; then
  echo "setup: the signoff command is missing; it is part of the machine, not of this project" >&2
  exit 1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined" ]; then
  echo "setup: sky130A is missing under ${PDK_ROOT:-/opt/pdk}" >&2
  exit 1
fi

# Check the sequencer's tools
ivlng="$(dirname "$(command -v ngspice)")/../lib/ngspice/ivlng.so"
if [ ! -f "$ivlng" ]; then
  echo "setup: ngspice has no Icarus co-simulation library ($ivlng); build ngspice with Icarus's libvvp" >&2
  exit 1
fi
if ! TMPDIR=/tmp yosys -q -p 'help read_slang' >/dev/null 2>&1; then
  echo "setup: this yosys has no read_slang; the flow needs a yosys with the slang front end" >&2
  exit 1
fi
if ! command -v openroad >/dev/null; then
  echo "setup: openroad is missing; the flow needs OpenROAD, which Debian does not package" >&2
  exit 1
fi
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
  echo "setup: FLOW_HOME must point to the flow folder of OpenROAD-flow-scripts" >&2
  exit 1
fi
echo "setup: ngspice with Icarus co-simulation, python3 with klayout, yosys, openroad, the flow, signoff and sky130A are present"
