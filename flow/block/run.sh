#!/usr/bin/env bash
# Route and check the YABIS test block: see flow/block/run.py (steps, environment).
# Usage: flow/block/run.sh            (from anywhere; output in build/block/, reports/block.md)
set -euo pipefail
HERE=$(cd "$(dirname "$0")" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK=ihp-sg13g2
exec "${PYTHON_EXE:-/opt/eda/bin/python3}" "$HERE/run.py" "$@"
