#!/usr/bin/env bash
# ----------------------------------------------------------------
# run.sh: addivq_ctrl through ORFS, then its SPICE netlist
# ----------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
out=$(realpath -m "${1:-build/flow}")
cores=${NUM_CORES:-2}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# A netlist of an earlier run is never taken for this one's. Only a folder that this
# script made (it holds .ctrl_flow) or an empty or new one is emptied.
if [ -n "$(ls -A "$out" 2>/dev/null)" ] && [ ! -e "$out/.ctrl_flow" ]; then
  echo "run.sh: $out holds files of something else; give a new folder" >&2
  exit 1
fi
rm -rf "$out"
mkdir -p "$out"
touch "$out/.ctrl_flow"

# ---- RTL to routed layout
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" CTRL_ROOT="$root" \
  WORK_HOME="$out" NUM_CORES="$cores" finish > "$out/orfs.log" 2>&1 ||
  { tail -20 "$out/orfs.log" >&2; echo "run.sh: ORFS failed; see $out/orfs.log" >&2; exit 1; }

# ---- routed netlist to SPICE (ip/addivq_ctrl.sp is its committed copy)
python3 flow/spice.py "$out"
