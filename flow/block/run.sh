#!/usr/bin/env bash
# Route and check the YABIS test block: see flow/block/run.py (steps, environment).
# Usage: flow/block/run.sh            (from anywhere; output in build/block/, reports/block.md)
set -euo pipefail
HERE=$(cd "$(dirname "$0")" && pwd)
. "$HERE/../tools.sh"  # PYTHON_EXE, FLOW_HOME, PDK_ROOT, PDK (flow/tools.env); run.py checks the kit
exec "$PYTHON_EXE" "$HERE/run.py" "$@"
