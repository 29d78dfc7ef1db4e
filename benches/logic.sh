#!/usr/bin/env bash
# Sequencer benches in Icarus
set -uo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
model_sources=$(cat rtl/model/model.f) || { echo "logic: cannot read rtl/model/model.f"; exit 1; }

# Compile and run one testbench, then pass on the figure it prints
run_bench() {
  local top=$1 figure=$2
  shift 2
  echo "logic: compiling $top"
  if ! iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$work/$top.vvp" "$@" >"$work/$top.compile.log" 2>&1; then
    cat "$work/$top.compile.log"
    echo "logic: $top does not compile"
    exit 1
  fi
  echo "logic: running $top"
  if ! vvp -n "$work/$top.vvp" | tee "$work/$top.log" | grep -v "^$figure = "; then
    echo "logic: $top did not run to its end"
    exit 1
  fi
  local values
  values=$(grep -c -E "^$figure = [0-9]+$" "$work/$top.log")
  if [ "$values" != 1 ]; then
    echo "logic: $top printed $values values of $figure"
    exit 1
  fi
  grep -E "^$figure = [0-9]+$" "$work/$top.log"
}

# Convert around the model, then test the reset
run_bench kelmag_seq_tb failures benches/logic/kelmag_seq_tb.sv rtl/kelmag_seq.sv $model_sources
run_bench kelmag_seq_reset_tb reset_unknowns benches/logic/kelmag_seq_reset_tb.sv rtl/kelmag_seq.sv
