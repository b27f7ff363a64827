#!/bin/sh
# Wake sequencer place, route and timing
set -eu

root=$(pwd)
out=${SIGNOFF_DIR:-build/seq_flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/flow
results=$work/results/sky130hd/rx_seq/base
logs=$work/logs/sky130hd/rx_seq/base
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
corners="ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95"

fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

# Run the stock flow from scratch to routing
rm -rf "$work"
start=$(date +%s)
echo "seq_flow: running the OpenROAD flow to routing in $work"
( make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/rx_seq/config.mk" WORK_HOME="$work" NUM_CORES=2 route 2>&1
  echo "seq_flow: make exit $?" ) | tee "$out/flow.log" | grep --line-buffered -E '^Running |^seq_flow: make exit'
grep -q '^seq_flow: make exit 0$' "$out/flow.log" || fail "the flow failed, see $out/flow.log"
test -s "$results/5_route.odb" || fail "no routed database"
echo "seq_flow: flow took $(( $(date +%s) - start )) s"

# Read the detailed router's own count
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"
echo "seq_flow: detailed routing left $drc DRC violations"

# Extract the routed wires and count unrouted nets
echo "seq_flow: extracting parasitics"
SEQ_ODB=$results/5_route.odb SEQ_RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules SEQ_SPEF=$out/rx_seq.spef \
    openroad -exit -no_init -threads 1 scripts/seq_extract.tcl > "$out/extract.log" 2>&1 \
    || fail "extraction failed, see $out/extract.log"
unrouted=$(sed -n 's/^seq_extract: result unrouted=\([0-9][0-9]*\)$/\1/p' "$out/extract.log")
test -n "$unrouted" || fail "no unrouted count in $out/extract.log"
echo "seq_flow: $unrouted unrouted nets"

# Time the routed block at each corner on its own
setup=
hold=
violations=$((drc + unrouted))
for corner in $corners; do
    SEQ_LIB=$kit_lib/sky130_fd_sc_hd__$corner.lib SEQ_ODB=$results/5_route.odb SEQ_SDC=$root/flow/rx_seq/constraint.sdc \
    SEQ_SPEF=$out/rx_seq.spef openroad -exit -no_init -threads 1 scripts/seq_sta.tcl > "$out/sta_$corner.log" 2>&1 \
        || fail "timing at $corner failed, see $out/sta_$corner.log"
    result=$(grep '^seq_sta: result setup=-\{0,1\}[0-9.]* hold=-\{0,1\}[0-9.]* slew=[0-9]* cap=[0-9]* fanout=[0-9]*$' \
        "$out/sta_$corner.log") || fail "no result in $out/sta_$corner.log"
    echo "seq_flow: $corner ${result#seq_sta: result }"
    fields=$(echo "$result" | sed 's/.*setup=\([^ ]*\) hold=\([^ ]*\) slew=\([^ ]*\) cap=\([^ ]*\) fanout=\([^ ]*\)/\1 \2 \3 \4 \5/')
    set -- $fields
    setup=$(echo "${setup:-$1} $1" | awk '{ print ($2 < $1) ? $2 : $1 }')
    hold=$(echo "${hold:-$2} $2" | awk '{ print ($2 < $1) ? $2 : $1 }')
    violations=$((violations + $3 + $4 + $5))
done

echo "seq_flow: CPU time of the script, then of the tools, as user and system:"
times
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
