#!/usr/bin/env bash
set -euo pipefail

root=$(cd "${1:-$(dirname "$0")/..}" && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_bench}
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "logic: $tool not found" >&2; exit 1; }
done

run_bench() {
  local name=$1 marker=$2
  shift 2

  if ! iverilog -g2012 -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1; then
    cat "$work/$name.compile.log" >&2
    echo "logic: $name does not compile" >&2
    exit 1
  fi

  if ! vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
    tail -20 "$work/$name.log" >&2
    echo "logic: $name stopped" >&2
    exit 1
  fi

  grep "^FAIL\|^UNKNOWN" "$work/$name.log" >&2 || true
  if ! grep -qx "$marker" "$work/$name.log"; then
    tail -20 "$work/$name.log" >&2
    echo "logic: $name ended before its last check" >&2
    exit 1
  fi
  grep -E '^[a-z_]+ = [0-9]+$' "$work/$name.log"
}

run_bench reset "reset test end" \
  "$root/tests/logic/bx_reset_tb.sv" "$root/rtl/bx_reset_sync.sv" "$root/rtl/bx_ctrl.sv"

run_bench trim "trim bench end" \
  "$root/tests/logic/bx_trim_tb.sv" "$root/model/bx_column_rnm.sv" \
  "$root/rtl/bx_reset_sync.sv" "$root/rtl/bx_ctrl.sv"
