#!/bin/bash
# Read each Liberty file with OpenSTA (plus a tiny netlist using its cells), link, time it.
# FAIL on any warning or error line (TOOLCHAIN.md: every OpenSTA warning is an error).
#   char/sta_read_check.sh [--work DIR] LIB...
set -u
HERE=$(cd "$(dirname "$0")" && pwd)
WORK=build/char/sta
if [ "${1:-}" = "--work" ]; then WORK=$2; shift 2; fi
[ $# -ge 1 ] || { echo "usage: $0 [--work DIR] LIB..."; exit 2; }
mkdir -p "$WORK"
rc=0
for lib in "$@"; do
  base=$(basename "$lib" .lib)
  python3 "$HERE/sta_netlist.py" --lib "$lib" --verilog "$WORK/$base.v" --tcl "$WORK/$base.tcl" || { echo "FAIL $lib: netlist"; rc=1; continue; }
  sta -no_init -no_splash -exit "$WORK/$base.tcl" > "$WORK/$base.log" 2>&1
  src=$?
  bad=$(grep -inE 'warning|error|^\s*fail' "$WORK/$base.log")
  if [ $src -ne 0 ] || [ -n "$bad" ] || ! grep -q STA_READ_CHECK_DONE "$WORK/$base.log"; then
    echo "FAIL $lib (sta rc $src):"; echo "$bad" | head -20; rc=1
  else
    slack=$(grep -m1 'slack' "$WORK/$base.log" | sed 's/^ *//')
    echo "PASS $lib: read, linked, timed without warnings ($slack)"
  fi
done
exit $rc
