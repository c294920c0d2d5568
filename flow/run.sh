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

# A netlist of an earlier run is never taken for this one's; only a folder of build/ is emptied.
case "$out/" in "$root"/build/?*) ;; *) echo "run.sh: $out is not a folder of build/" >&2; exit 1 ;; esac
rm -rf "$out"
mkdir -p "$out"

# ---- RTL to routed layout
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" CTRL_ROOT="$root" \
  WORK_HOME="$out" NUM_CORES="$cores" finish > "$out/orfs.log" 2>&1 ||
  { tail -20 "$out/orfs.log" >&2; echo "run.sh: ORFS failed; see $out/orfs.log" >&2; exit 1; }

# ---- routed netlist to SPICE (ip/addivq_ctrl.sp is its committed copy)
python3 flow/spice.py "$out"
