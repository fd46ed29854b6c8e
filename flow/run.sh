#!/bin/bash
# Usage: flow/run.sh [WORK_FOLDER] [PNG] [all|floorplan|placed|routed]
# floorplan runs synthesis and floorplan, placed goes on through CTS, and
# routed from there to the final report.
set -euo pipefail

FLOW_DIR=$(cd "$(dirname "$0")" && pwd)
WORK=$(realpath -m "${1:-$FLOW_DIR/../build/flow}")
PNG=$(realpath -m "${2:-$WORK/controller_routed.png}")
PART=${3:-all}
case $PART in
  all) TARGETS="synth floorplan place cts route finish" ;;
  floorplan) TARGETS="synth floorplan" ;;
  placed) TARGETS="place cts" ;;
  routed) TARGETS="route finish" ;;
  *) echo "run.sh: unknown part $PART" >&2; exit 2 ;;
esac
: "${FLOW_HOME:?FLOW_HOME is not set}"
PYTHON_EXE=${PYTHON_EXE:-python3}

# Yosys's abc hangs with a long TMPDIR when TERM is unset or dumb, so the
# flow gets a short scratch folder of its own.
SCRATCH=$(mktemp -d /tmp/flowrun.XXXXXX)
trap 'rm -rf "$SCRATCH"' EXIT
export TMPDIR=$SCRATCH

# ORFS does not see a changed config.mk or SDC, so every run starts afresh.
mkdir -p "$WORK"
if [ "$PART" = all ] || [ "$PART" = floorplan ]; then
  rm -rf "$WORK/logs" "$WORK/objects" "$WORK/reports" "$WORK/results"
fi

# FLOW
# The stock lvs target fails as installed, so it is left out.
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$FLOW_DIR/config.mk" WORK_HOME="$WORK" NUM_CORES=1 \
  $TARGETS
[ "$PART" = all ] || [ "$PART" = routed ] || exit 0

# DRAWING
"$PYTHON_EXE" "$FLOW_DIR/draw.py" \
  "$WORK/results/asap7/saiga_ctl/base/6_final.gds" \
  "$FLOW_HOME/platforms/asap7/KLayout/asap7.lyp" "$PNG"
