#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow=$root/flow
work=$root/build/flow
platform=${FLOW_HOME:?FLOW_HOME must name the ORFS flow directory}/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/tl_accumulator/base
logs=$work/logs/ihp-sg13g2/tl_accumulator/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# fresh work area
# Tools that keep settings under HOME write them here, so the caller's HOME is never touched.
rm -rf "$work"
mkdir -p "$work/home/runtime"
chmod 700 "$work/home/runtime"
export HOME=$work/home
export XDG_CONFIG_HOME=$HOME/.config XDG_CACHE_HOME=$HOME/.cache XDG_RUNTIME_DIR=$HOME/runtime

# stock flow
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
    NUM_CORES=2 finish >"$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log" >&2; fail "the stock flow failed, see $work/flow.log"; }
[ -s "$results/6_final.odb" ] || fail "no 6_final.odb"

# timing, one corner at a time
declare -A liberty=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
declare -A rc_factor=([slow]=1.1 [fast]=0.9)
figures=()
for corner in slow fast; do
    log=$work/sta_$corner.log
    ODB=$results/6_final.odb LIBERTY=${liberty[$corner]} SDC=$flow/constraint.sdc \
        RCX_RULES=$platform/rcx_patterns.rules RC_FACTOR=${rc_factor[$corner]} CORNER=$corner \
        SPEF=$work/6_final_$corner.spef REPORT=$work/timing_$corner.rpt \
        openroad -no_init -no_splash -exit "$flow/sta.tcl" >"$log" 2>&1 \
        || { tail -20 "$log" >&2; fail "timing at $corner failed, see $log"; }
    for check in setup hold; do
        line=$(grep -E "^${check}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$log") \
            || fail "no $check slack at $corner in $log"
        figures+=("$line")
    done
done

# routing violations
# The detailed router's remaining DRC violations and the nets that its last antenna check
# flagged, both from its metrics.
violations=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json
import sys

path = sys.argv[1]
metrics = json.load(open(path))
total = 0
for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
    value = metrics.get(key)
    if not isinstance(value, int) or value < 0:
        sys.exit(f"flow: {key} is {value!r} in {path}")
    total += value
print(total)
PYTHON
) || fail "routing violations could not be read"
figures+=("route_violations = $violations")

printf '%s\n' "${figures[@]}"
