#!/usr/bin/env bash
set -euo pipefail

test -f rtl/sar_ctrl.sv || { echo "run from the project root" >&2; exit 1; }
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

run_bench() {
  local name=$1 figure=$2
  shift 2
  if ! iverilog -g2012 -Wall -o "$work/$name.vvp" rtl/sar_ctrl.sv "$@" \
      > "$work/$name.compile.log" 2>&1; then
    cat "$work/$name.compile.log" >&2
    exit 1
  fi
  if ! vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
    tail -20 "$work/$name.log" >&2
    exit 1
  fi

  # vvp can stop on a runtime error and still exit 0, so only the figure proves the run
  grep '^#' "$work/$name.log" || true
  if [ "$(grep -cE "^$figure = [0-9]+$" "$work/$name.log")" != 1 ]; then
    echo "$name: no single '$figure = N' line in $work/$name.log" >&2
    exit 1
  fi
  grep -E "^$figure = " "$work/$name.log"
}

run_bench reset unknown_outputs tb/sar_ctrl_reset_tb.sv
run_bench bench failures model/pitch_lift_model.sv tb/pitch_lift_tb.sv
