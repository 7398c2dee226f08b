#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold the ORFS flow" >&2
  exit 1
fi

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" BX_ROOT="$root" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "flow: the flow stopped, see $work/flow.log" >&2
  exit 1
fi

python3 "$root/flow/figures.py" "$work"
