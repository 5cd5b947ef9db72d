#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh   Controller through the OpenROAD flow, routed timing
# ---------------------------------------------------------------------------

set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ---- Paths ----

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must hold ihp-sg13g2}"

out=$(realpath -m "${1:-build/flow}")
case "$out/" in
    "$(realpath -m "$FLOW_HOME")"/*) fail "output folder $out lies inside FLOW_HOME" ;;
esac
mkdir -p "$out"

project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$project"

liberty_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A liberty=(
    [slow]=$liberty_dir/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$liberty_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
)

# The stock Makefile does not rerun a step when config.mk or a hook script
# changes. Every set of inputs is given its own variant folder, so an edit
# always starts a fresh run and nothing has to be deleted.
inputs=(flow/config.mk flow/constraint.sdc flow/tracks.tcl flow/fastroute.tcl
        flow/post_global_route.tcl rtl/ctrl.sv)
variant=run_$(cat "${inputs[@]}" | sha1sum | cut -c1-12)

results=$out/results/ihp-sg13g2/ctrl/$variant
logs=$out/logs/ihp-sg13g2/ctrl/$variant
reports=$out/reports/ihp-sg13g2/ctrl/$variant

# ---- Place and route ----

# Settings of a calling make (CORNER=..., -j) must not reach the flow.
unset MAKEFLAGS MFLAGS MAKELEVEL

log=$out/flow_$variant.log
echo "flow: $variant, log in $log" >&2
if ! make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$project/flow/config.mk" \
        WORK_HOME="$out" \
        FLOW_VARIANT="$variant" \
        NUM_CORES=1 \
        finish > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    fail "the OpenROAD flow stopped, see $log"
fi

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [[ -s $file ]] || fail "missing or empty $file"
done

# The router leaves its DRC report empty when the route is clean.
[[ -f $reports/5_route_drc.rpt ]] || fail "missing $reports/5_route_drc.rpt"

# ---- Route violations ----

violations=$(sed -nE 's/^[[:space:]]*"detailedroute__route__drc_errors"[[:space:]]*:[[:space:]]*([0-9]+),?[[:space:]]*$/\1/p' \
    "$logs/5_2_route.json")
[[ $violations =~ ^[0-9]+$ ]] || fail "no final DRC count in $logs/5_2_route.json"

# The router's own report must list the same number.
listed=$(grep -c '^[[:space:]]*violation type:' "$reports/5_route_drc.rpt" || true)
(( listed == violations )) || \
    fail "5_route_drc.rpt lists $listed violations against $violations in the metrics"

# ---- Routed timing ----

mkdir -p "$out/timing"
declare -A worst
number='^-?[0-9]+(\.[0-9]+)?$'

value() { sed -nE "s/^$1 = (.*)$/\1/p" "$session" | tail -n 1; }

# One corner a session, so that no latency of the other corner leaks in.
for corner in slow fast; do
    [[ -f ${liberty[$corner]} ]] || fail "missing ${liberty[$corner]}"
    session=$out/timing/$corner.log
    if ! TIMING_CORNER=$corner \
         TIMING_LIBERTY=${liberty[$corner]} \
         TIMING_ODB=$results/6_final.odb \
         TIMING_SDC=$project/flow/constraint.sdc \
         TIMING_SPEF=$results/6_final.spef \
         TIMING_REPORT=$out/timing/$corner.rpt \
         openroad -no_init -no_splash -threads 1 -exit flow/timing.tcl > "$session" 2>&1; then
        tail -n 20 "$session" >&2
        fail "timing at $corner stopped, see $session"
    fi

    constrained=$(value constrained)
    unannotated=$(value unannotated_drivers)
    setup=$(value setup_slack_ns)
    hold=$(value hold_slack_ns)

    [[ $constrained == 1 ]] || fail "check_setup is not clean at $corner, see $session"
    [[ $unannotated == 0 ]] || fail "$unannotated drivers lack parasitics at $corner"
    [[ $setup =~ $number && $hold =~ $number ]] || \
        fail "cannot read the slacks at $corner from $session"

    echo "flow: $corner  setup $setup ns  hold $hold ns" >&2
    worst[$corner]=$(awk -v a="$setup" -v b="$hold" 'BEGIN { printf "%.4f", (a < b) ? a : b }')
done

# ---- Figures ----

{
    echo "route_violations = $violations"
    echo "slack_slow_ns = ${worst[slow]}"
    echo "slack_fast_ns = ${worst[fast]}"
} | tee "$out/figures.txt"
