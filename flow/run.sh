#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/densh_seq/base
reports=$work/reports/ihp-sg13g2/densh_seq/base
logs=$work/logs/ihp-sg13g2/densh_seq/base
started=$(date +%s)
cd "$work"

# stock flow and its klayout drc
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
"${orfs[@]}" finish > flow.log 2>&1 || { tail -40 flow.log; echo "flow failed"; exit 1; }
"${orfs[@]}" drc > drc.log 2>&1 || { tail -40 drc.log; echo "klayout drc failed"; exit 1; }

# the same deck without its global density rules, which only the filled chip can meet
klayout -b -r "$platform/drc/sg13g2_minimal.lydrc" -rd in_gds="$results/6_final.gds" \
  -rd report_file="$reports/6_drc_block.lyrdb" -rd densityRules=false > drc_block.log 2>&1 \
  || { tail -20 drc_block.log; echo "block drc failed"; exit 1; }

# switching activity from the routed netlist in normal mode
iverilog -g2012 -o activity.vvp "$root/verify/densh_seq_activity_tb.sv" "$results/6_final.v" \
  "$platform/verilog/sg13g2_stdcell.v" > activity.log 2>&1 || { tail -20 activity.log; exit 1; }
vvp -n activity.vvp >> activity.log 2>&1 || { tail -20 activity.log; exit 1; }

PLATFORM_DIR=$platform RESULTS_DIR=$results SDC_FILE=$root/flow/densh_seq.sdc ACTIVITY_VCD=$work/activity.vcd \
  openroad -no_init -exit "$root/flow/report.tcl" > report.log 2>&1 || { tail -20 report.log; echo "report failed"; exit 1; }

python3 "$root/flow/figures.py" "$work" "$(( $(date +%s) - started ))"
