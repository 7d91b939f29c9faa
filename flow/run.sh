#!/usr/bin/env bash
# ==============================================================================
# run.sh : encoder through the stock flow, then timed at each corner
# ==============================================================================
# flow/run.sh [FOLDER], from anywhere. The folder defaults to $SIGNOFF_DIR,
# else build/flow.

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx=$PDK_ROOT/sky130A/libs.tech/openlane
results=$work/results/sky130hd/habix_encoder/base
logs=$work/logs/sky130hd/habix_encoder/base

cd "$root"
mkdir -p "$work"

# Stale results would let make skip stages, so every run starts empty.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Routed design, one corner a session
# ------------------------------------------------------------------------------

for corner in slow:ss_n40C_1v60:max fast:ff_n40C_1v95:min; do
    IFS=: read -r name liberty extraction <<< "$corner"
    if ! HABIX_CORNER=$name \
         HABIX_LIB=$lib/sky130_fd_sc_hd__$liberty.lib \
         HABIX_RCX=$rcx/rules.openrcx.sky130A.$extraction.calibre \
         HABIX_ODB=$results/6_final.odb \
         HABIX_SDC=$root/flow/constraint.sdc \
         HABIX_REPORT=$work/routed_$name.rpt \
         openroad -exit -no_init -threads 1 flow/routed.tcl > "$work/routed_$name.log" 2>&1; then
        tail -n 20 "$work/routed_$name.log" >&2
        echo "run.sh: timing at $name failed, see $work/routed_$name.log" >&2
        exit 1
    fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 -m habix.flow_report --route "$logs/5_2_route.json" \
    --slow "$work/routed_slow.rpt" --fast "$work/routed_fast.rpt" --endpoints 6 --period 5.0
