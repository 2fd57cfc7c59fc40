#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seqflow}/orfs
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
platform=$FLOW_HOME/platforms/sky130hd

command -v openroad >/dev/null
command -v yosys >/dev/null

rm -rf "$work"
mkdir -p "$work"
cp "$root/rtl/seq.sv" "$root/scripts/seqflow/config.mk" "$root/scripts/seqflow/seq.sdc" \
    "$root/scripts/seqflow/sta.tcl" "$work/"
export SEQFLOW_DIR=$work

# the flow's own lvs target fails as installed, so the run ends at finish
make -C "$FLOW_HOME" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

results=$work/results/sky130hd/seq/base
reports=$work/reports/sky130hd/seq/base
test -s "$results/6_final.odb"

setup=""
hold=""
for corner in ss_n40C_1v28 ff_n40C_1v95; do
    CORNER_LIB=$lib/sky130_fd_sc_hd__$corner.lib ROUTED_ODB=$results/6_final.odb \
        RCX_RULES=$platform/rcx_patterns.rules \
        openroad -exit -no_init "$work/sta.tcl" > "$work/sta_$corner.log" 2>&1
    corner_setup=$(awk '/^worst slack max/ {print $4}' "$work/sta_$corner.log")
    corner_hold=$(awk '/^worst slack min/ {print $4}' "$work/sta_$corner.log")
    [[ $corner_setup =~ ^-?[0-9.]+$ && $corner_hold =~ ^-?[0-9.]+$ ]] \
        || { echo "no slack in sta_$corner.log"; exit 1; }
    echo "$corner setup $corner_setup hold $corner_hold"
    setup+="$corner_setup "
    hold+="$corner_hold "
done

violations=$(awk '/DRT-0199/ {n = $NF} END {sub(/\.$/, "", n); print n}' "$work/logs/sky130hd/seq/base/5_2_route.log")
[[ $violations =~ ^[0-9]+$ ]] || { echo "no violation count in 5_2_route.log"; exit 1; }
listed=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
[[ $listed == "$violations" ]] || { echo "5_route_drc.rpt lists $listed violations against $violations"; exit 1; }

echo "setup_slack_ns = $(printf '%s\n' $setup | sort -g | head -1)"
echo "hold_slack_ns = $(printf '%s\n' $hold | sort -g | head -1)"
echo "route_violations = $violations"
