#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
started=$(date +%s)

export KELMAG_ROOT=$PWD
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
work=$PWD/build/flow
log=$work/make.log
results=$work/results/sky130hd/kelmag_seq/base
logs=$work/logs/sky130hd/kelmag_seq/base

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the stages up to the final report, without the GDS
flow_make() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$KELMAG_ROOT/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@" >>"$log" 2>&1
}
for stage in synth floorplan place cts route "$logs/6_report.log"; do
  echo "flow: $(basename "$stage" .log) at $(( $(date +%s) - started )) s"
  if ! flow_make "$stage"; then
    tail -n 30 "$log"
    echo "flow: $stage failed, see $log"
    exit 1
  fi
done

# Read the detailed router's final count
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$logs/5_2_route.json")
echo "route_violations = $violations"

# Time the routed design with one corner's Liberty at a time
cat >"$work/corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty \$::env(CORNER_LIB)
read_sdc $results/6_1_fill.sdc
read_spef $results/6_final.spef
puts "setup_slack = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack = [format %.3f [sta::worst_slack -min]]"
report_power
TCL
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
  name=${corner%%:*}
  echo "flow: timing the $name corner (${corner#*:})"
  if ! CORNER_LIB=$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib openroad -no_init -exit -threads 2 "$work/corner.tcl" >"$work/corner_$name.log" 2>&1; then
    tail -n 20 "$work/corner_$name.log"
    echo "flow: timing the $name corner failed"
    exit 1
  fi
  setup=$(awk '$1 == "setup_slack" {print $3}' "$work/corner_$name.log")
  hold=$(awk '$1 == "hold_slack" {print $3}' "$work/corner_$name.log")
  power=$(awk '$1 == "Total" && NF == 6 {printf "%.1f", $5 * 1e6}' "$work/corner_$name.log")
  if [ -z "$setup" ] || [ -z "$hold" ] || [ -z "$power" ]; then
    echo "flow: no slack or power in $work/corner_$name.log"
    exit 1
  fi
  if [ "$name" != typical ]; then
    echo "setup_slack_${name}_ns = $setup"
    echo "hold_slack_${name}_ns = $hold"
  fi
  echo "power_${name}_uw = $power"
done

echo "flow: wall time $(( $(date +%s) - started )) s"
