#!/usr/bin/env bash
# Installs what a fresh machine of the 'chip' kind lacks for YABIS, and verifies the rest.
# The kit (PDK_ROOT/ihp-sg13g2), KLayout, Magic, ngspice, OpenSTA/OpenROAD and Icarus ship
# with the image; the build tools below come from Debian if missing.
set -eu
need_apt=()
for tool in cmake g++ make; do
  command -v "$tool" >/dev/null 2>&1 || need_apt+=("$tool")
done
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq "${need_apt[@]}"
fi
PY=${PYTHON_EXE:-/opt/eda/bin/python3}
fail=0
check() { if eval "$2" >/dev/null 2>&1; then echo "ok   $1"; else echo "MISSING $1"; fail=1; fi; }
check "kit ihp-sg13g2"        "test -d ${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout"
check "python klayout module" "$PY -c 'import klayout.db, klayout.rdb'"
check "python numpy"          "$PY -c 'import numpy'"
check "python pandas/yaml/docopt (kit run_drc/run_lvs)" "$PY -c 'import pandas, yaml, docopt'"
for t in magic ngspice sta openroad iverilog; do check "$t" "command -v $t"; done
exit $fail
