#!/usr/bin/env bash
# Sequencer through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."

work="$PWD/build/seq/orfs"
results="$work/results/ihp-sg13g2/eurus_seq/base"
reports="$PWD/build/seq/reports"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# Start from an empty work folder, because the flow does not track its settings
rm -rf "$work" "$reports" build/seq/flow.log
mkdir -p "$reports"

# Run the flow to the routed, filled design
echo "flow: synthesis to final, log in build/seq/flow.log"
"${orfs[@]}" finish > build/seq/flow.log 2>&1 || { tail -20 build/seq/flow.log; exit 1; }

# Write the netlist for ngspice
echo "flow: CDL netlist"
"${orfs[@]}" "$results/6_final.cdl" >> build/seq/flow.log 2>&1 || { tail -20 build/seq/flow.log; exit 1; }
python3 scripts/cdl_to_spice.py "$results/6_final.cdl" build/seq/eurus_seq.spice

# Report timing at each corner alone
for corner in slow fast; do
	echo "flow: timing at the $corner corner"
	case $corner in
		slow) lib="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
		fast) lib="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
	esac
	SEQUENCER_RESULTS="$results" SEQUENCER_LIB="$lib" SEQUENCER_CORNER="$corner" \
		SEQUENCER_SDC="$PWD/flow/constraint.sdc" \
		openroad -no_init -exit flow/report.tcl > "$reports/timing_$corner.txt" 2>&1
	grep "_slack_\|^unconstrained_endpoints_" "$reports/timing_$corner.txt"
done

# Count the router's violations
echo "flow: routing violations"
python3 flow/route_drc.py "$work" > "$reports/route_drc.txt"
cat "$reports/route_drc.txt"

# Run the testbench and the reset test on the gate netlist
echo "flow: gate-level testbench and reset test"
python3 tests/seq/run_checks.py --netlist "$results/6_final.v" --out build/seq/gate > "$reports/gate_checks.txt"
grep " = " "$reports/gate_checks.txt"
