#!/bin/sh
# Wake sequencer logic simulation
set -eu

out=${SIGNOFF_DIR:-build/seq_sim}
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/rtl/rx_seq.v
bench="benches/seq/rx_seq_model.sv benches/seq/rx_seq_tb.sv"
mkdir -p "$out"

# Refuse a missing or stale gate netlist
if [ ! -s $netlist ]; then
    echo "seq_sim: $netlist is missing, run make logic" >&2
    exit 1
fi
for source in rtl/rx_seq.sv scripts/synth.tcl; do
    if [ $source -nt $netlist ]; then
        echo "seq_sim: $netlist is older than $source, run make logic" >&2
        exit 1
    fi
done

# Compile the testbench on the RTL and on the gate netlist
echo "seq_sim: compiling on the RTL"
iverilog -g2012 -Wall -Wno-timescale -o "$out/seq_rtl.vvp" $bench rtl/rx_seq.sv
echo "seq_sim: compiling on the gate netlist"
iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY= -I "$kit" -o "$out/seq_gates.vvp" \
    $bench "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" $netlist

# Run both and add up their tallies
failures=0
unknowns=0
for view in rtl gates; do
    echo "seq_sim: running on the $view"
    if ! vvp -n "$out/seq_$view.vvp" > "$out/seq_$view.log" 2>&1; then
        cat "$out/seq_$view.log"
        echo "seq_sim: the $view run failed" >&2
        exit 1
    fi
    sed 's/^/  /' "$out/seq_$view.log"
    result=$(grep '^rx_seq_tb: result ' "$out/seq_$view.log" || true)
    if [ "$(printf '%s\n' "$result" | grep -c 'checks=[1-9][0-9]* failures=[0-9][0-9]* reset_unknowns=[0-9][0-9]* ')" != 1 ]; then
        echo "seq_sim: no result line in the $view run" >&2
        exit 1
    fi
    failures=$((failures + $(printf '%s\n' "$result" | sed 's/.* failures=\([0-9]*\) .*/\1/')))
    unknowns=$((unknowns + $(printf '%s\n' "$result" | sed 's/.* reset_unknowns=\([0-9]*\) .*/\1/')))
done

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
