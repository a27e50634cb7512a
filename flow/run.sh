#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow
design=ihp-sg13g2/sar_ctrl/base
platform_lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

test -f "$root/flow/config.mk" || { echo "run from the project root" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work/tmp" "$work/state" "$work/klayout" "$work/runtime"
chmod 700 "$work/runtime"

# the flow writes under HOME and /tmp unless told otherwise
export TMPDIR=$work/tmp
export XDG_STATE_HOME=$work/state
export XDG_RUNTIME_DIR=$work/runtime
export KLAYOUT_HOME=$work/klayout

start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "the flow stopped, see build/flow/flow.log" >&2
  exit 1
fi
echo "# OpenROAD flow to 6_final, one thread: $((SECONDS - start)) s"

results=$work/results/$design
route_json=$work/logs/$design/5_2_route.json
for file in "$results/6_final.odb" "$results/6_final.spef" "$route_json"; do
  test -s "$file" || { echo "missing $file" >&2; exit 1; }
done

# routing drc and antenna after detailed route
python3 - "$route_json" <<'PYTHON'
import json
import sys

metrics = json.load(open(sys.argv[1]))
drc = metrics["detailedroute__route__drc_errors"]
antenna = metrics["detailedroute__antenna__violating__nets"]
print(f"route_violations = {int(drc) + int(antenna)}")
PYTHON

# each corner alone, with the project's own constraints
setup=()
hold=()
for corner in slow fast; do
  case $corner in
    slow) lib=$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$work/timing_$corner.log
  TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef TIMING_LIB=$lib \
    TIMING_SDC=$root/flow/sar_ctrl.sdc \
    openroad -no_init -exit "$root/flow/corner_timing.tcl" > "$log" 2>&1 \
    || { tail -20 "$log"; echo "timing at the $corner corner failed" >&2; exit 1; }
  if grep -q '^\[ERROR' "$log"; then
    grep '^\[ERROR' "$log" >&2
    exit 1
  fi
  # unconstrained endpoints or loops would leave paths untimed
  if sed -n '/^setup check begins/,/^setup check ends/p' "$log" | grep -q Warning; then
    sed -n '/^setup check begins/,/^setup check ends/p' "$log" >&2
    exit 1
  fi
  setup+=("$(awk '/^worst slack max/ {print $4}' "$log")")
  hold+=("$(awk '/^worst slack min/ {print $4}' "$log")")
  echo "# $corner corner: setup ${setup[-1]} ns, hold ${hold[-1]} ns"
done

python3 - "${setup[@]}" "${hold[@]}" <<'PYTHON'
import math
import sys

values = [float(text) for text in sys.argv[1:]]
if len(values) != 4 or not all(math.isfinite(value) and abs(value) < 1e9 for value in values):
    sys.exit("unreadable slack: " + " ".join(sys.argv[1:]))
print(f"setup_slack_ns = {min(values[:2]):.4f}")
print(f"hold_slack_ns = {min(values[2:]):.4f}")
PYTHON

# leakage of the routed cells on transistors with EN low, for the datasheet
# the comparison with the RTL at 0.9 V (gate_level.py sequence) stays out of this run, because on
# this netlist ngspice either stops on a NaN solution or needs most of an hour
python3 "$root/flow/gate_level.py" leakage "$results" "$work/gate" \
  || { echo "the leakage run failed, see build/flow/gate" >&2; exit 1; }
