#!/usr/bin/env bash
# Tool set-up
set -euo pipefail

# Install missing Debian packages
missing=()
command -v ngspice >/dev/null || missing+=(ngspice)
command -v python3 >/dev/null || missing+=(python3)
command -v iverilog >/dev/null || missing+=(iverilog)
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

# Check the sign-off command and the PDK
if ! command -v signoff >/dev/null; then
  echo "setup: the signoff command is missing; it is part of the machine, not of this project" >&2
  exit 1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined" ]; then
  echo "setup: sky130A is missing under ${PDK_ROOT:-/opt/pdk}" >&2
  exit 1
fi
echo "setup: ngspice, python3 with klayout, signoff and sky130A are present"
