#!/usr/bin/env bash
# make setup: installs what a fresh machine of the 'chip' kind lacks for YABIS, then verifies
# the kit and the image's tools. Debian gives the build tools, PyPI the Python modules the
# project imports (into the kit's Python, $PYTHON_EXE). The kit, KLayout, Magic, ngspice with
# the kit's OSDI models, OpenROAD/OpenSTA, ORFS and Icarus ship with the image: they are
# verified, never fetched. Exit 1 names everything still missing.
set -eu
. "$(dirname "$0")/tools.sh"  # PYTHON_EXE, FLOW_HOME, PDK_ROOT, PDK defaults (flow/tools.env)
PY=$PYTHON_EXE

need_apt=()
for tool in cmake g++ make git; do
  command -v "$tool" >/dev/null 2>&1 || need_apt+=("$tool")
done
if [ ${#need_apt[@]} -gt 0 ]; then
  echo "installing from Debian: ${need_apt[*]}"
  apt-get update -qq
  apt-get install -y -qq "${need_apt[@]}"
fi

# module -> PyPI package; the kit's run_drc.py / run_lvs.py need pandas, yaml and docopt.
need_pip=()
for pair in klayout:klayout numpy:numpy pandas:pandas yaml:PyYAML docopt:docopt; do
  "$PY" -c "import ${pair%%:*}" >/dev/null 2>&1 || need_pip+=("${pair#*:}")
done
if [ ${#need_pip[@]} -gt 0 ]; then
  echo "installing from PyPI into $PY: ${need_pip[*]}"
  "$PY" -m pip install -q "${need_pip[@]}"
fi

fail=0
check() { if eval "$2" >/dev/null 2>&1; then echo "ok   $1"; else echo "MISSING $1"; fail=1; fi; }
KIT=$PDK_ROOT/$PDK
check "kit $PDK ($KIT)" "test -f $KIT/libs.tech/klayout/tech/drc/run_drc.py -a -f $KIT/libs.tech/klayout/tech/lvs/run_lvs.py"
check "kit PSP model (OSDI)"  "test -f $KIT/libs.tech/ngspice/osdi/psp103.osdi"
check "kit magic tech"        "test -f $KIT/libs.tech/magic/$PDK.magicrc"
check "ORFS ($FLOW_HOME)" "test -f $FLOW_HOME/Makefile"
check "python modules (klayout, numpy, pandas, yaml, docopt)" \
      "$PY -c 'import klayout.db, klayout.rdb, numpy, pandas, yaml, docopt'"
for t in cmake g++ make git magic ngspice sta openroad iverilog yosys klayout; do check "$t" "command -v $t"; done
exit $fail
