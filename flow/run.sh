#!/usr/bin/env bash
# Keastep sequencer flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
log="$work/flow.log"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

# Start from the Verilog every time
# ORFS does not track config.mk, so an earlier run's results could be reused.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$log"

# Keep Yosys's ABC scratch files out of the project
export TMPDIR=/tmp

echo "== flow of keastep_seq into $work" >&2
start=$SECONDS
if ! make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    OPENROAD_EXE="$(command -v openroad)" \
    YOSYS_EXE="$(command -v yosys)" \
    NUM_CORES=2 \
    finish > "$log" 2>&1; then
  tail -n 40 "$log" >&2
  echo "error: the flow failed after $((SECONDS - start)) s, see $log" >&2
  exit 1
fi
echo "== flow finished in $((SECONDS - start)) s, log in $log" >&2
