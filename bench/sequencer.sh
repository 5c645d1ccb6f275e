#!/bin/sh
# the sequencer's bench around the stage model, then its reset test; run from the project root
set -eu
out=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$out"

run() {
  top=$1
  shift
  iverilog -g2012 -s "$top" -o "$out/$top.vvp" "$@"
  vvp -n "$out/$top.vvp" > "$out/$top.log"
  cat "$out/$top.log"
}

run sequencer_tb rtl/anafold_seq.sv model/anafold_model.sv bench/sequencer_tb.sv
run sequencer_reset_tb rtl/anafold_seq.sv bench/sequencer_reset_tb.sv
