#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# ABC has been seen to hang under another TMPDIR.
export TMPDIR=/tmp

# The flow takes any stage whose results are present as done, so every run starts from an empty folder.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/flow.log"

# FLOW
# signoff counts a command bench as one core, so the flow runs on one thread.
cd "$out"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=1 \
        finish > flow.log 2>&1; then
    tail -n 20 flow.log >&2
    echo "flow: the flow stopped, see $out/flow.log" >&2
    exit 1
fi

# FIGURES
python3 "$root/flow/figures.py" "$out"
