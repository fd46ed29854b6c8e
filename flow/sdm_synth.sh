#!/bin/bash
# Usage: flow/sdm_synth.sh [WORK_FOLDER]
# Maps the modulator to the ASAP7 RVT cells at the slow corner with yosys and
# times the netlist with OpenSTA, with ideal clocks and no wires.
set -euo pipefail

FLOW_DIR=$(cd "$(dirname "$0")" && pwd)
WORK=$(realpath -m "${1:-$FLOW_DIR/../build/sdm_synth}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
LIB_DIR=$FLOW_HOME/platforms/asap7/lib/NLDM
mkdir -p "$WORK"

# LIBERTY
LIBS=""
for name in SIMPLE_RVT_SS_nldm_211120 INVBUF_RVT_SS_nldm_220122 AO_RVT_SS_nldm_211120 OA_RVT_SS_nldm_211120; do
  [ -s "$WORK/$name.lib" ] || zcat "$LIB_DIR/asap7sc7p5t_$name.lib.gz" > "$WORK/$name.lib"
  LIBS="$LIBS -liberty $WORK/$name.lib"
done
cp "$LIB_DIR/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib" "$WORK/SEQ_RVT_SS_nldm_220123.lib"
LIBS="$LIBS -liberty $WORK/SEQ_RVT_SS_nldm_220123.lib"
DONT_USE="-dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*"

# SYNTHESIS
# Yosys's abc hangs with a long TMPDIR when TERM is unset or dumb
SCRATCH=$(mktemp -d /tmp/sdmsynth.XXXXXX)
trap 'rm -rf "$SCRATCH"' EXIT
TMPDIR=$SCRATCH TERM=xterm yosys -q -l "$WORK/yosys.log" -p "
  read_verilog -sv $FLOW_DIR/../rtl/saiga_sdm.sv
  synth -top saiga_sdm -flatten
  dfflibmap -liberty $WORK/SEQ_RVT_SS_nldm_220123.lib $DONT_USE
  abc -D 2400 $LIBS $DONT_USE
  opt_clean
  tee -o $WORK/stat.txt stat $LIBS
  write_verilog -noattr $WORK/saiga_sdm.v" > /dev/null
grep -E "cells$|Chip area|sequential" "$WORK/stat.txt"

# TIMING
WORK=$WORK sta -no_splash -exit "$FLOW_DIR/sdm_sta.tcl" | tee "$WORK/sta.log" | grep -E "^(worst|clock to)"
