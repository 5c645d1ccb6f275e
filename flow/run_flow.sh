#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# make runs from the work folder, so nothing lands in the flow's own tree
orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

setting() {
  orfs -s "print-$1" | sed -n "s/^$1: *//p" | xargs
}

rm -rf "$work"
mkdir -p "$work/bin"
cd "$work"

# the flow's helper scripts need a python3 with pyyaml
ln -s "${PYTHON_EXE:-/usr/bin/python3}" bin/python3
export PATH=$work/bin:$PATH

if ! orfs finish > flow.log 2>&1; then
  tail -40 flow.log >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)
sdc=$(setting SEQUENCER_SDC)
for corner in $(setting CORNERS); do
  liberty=$(setting "${corner^^}_LIB_FILES")
  if ! CORNER=$corner LIBERTY=$liberty RESULTS_DIR=$results REPORTS_DIR=$reports SEQUENCER_SDC=$sdc \
      openroad -exit -no_init -no_splash "$root/flow/slack.tcl" > "slack_$corner.log" 2>&1; then
    tail -20 "slack_$corner.log" >&2
    echo "timing of the $corner corner failed" >&2
    exit 1
  fi
done

python3 "$root/scripts/flow_figures.py" "$reports" "$logs"
