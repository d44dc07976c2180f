#!/usr/bin/env bash
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
BUILD=$ROOT/build/flow
PLATFORM=ihp-sg13g2
SEED=7
CORES=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

# TOOLS AND PLATFORM
for tool in make openroad yosys sta klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set (the OpenROAD-flow-scripts flow folder)"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in FLOW_HOME=$FLOW_HOME"
PLATFORM_DIR=$FLOW_HOME/platforms/$PLATFORM
[ -f "$PLATFORM_DIR/config.mk" ] || fail "platform $PLATFORM is missing from $FLOW_HOME/platforms"
declare -A LIBERTY=(
  [slow]=$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  [ -f "${LIBERTY[$corner]}" ] || fail "no $corner Liberty at ${LIBERTY[$corner]}"
done

# FRESH COPY OF THE INPUTS
rm -rf "$BUILD"
mkdir -p "$BUILD"
cp "$ROOT"/flow/config.mk "$ROOT"/flow/gt_cal.sdc "$ROOT"/flow/make_tracks.tcl "$ROOT"/flow/fastroute.tcl \
  "$ROOT"/flow/pre_cts.tcl "$ROOT"/rtl/gt_cal.sv "$BUILD"/

# RTL TO ROUTED LAYOUT
start=$(date +%s)
if ! make -C "$BUILD" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$BUILD/config.mk" WORK_HOME="$BUILD" \
    NUM_CORES=$CORES OR_SEED=$SEED OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
    finish >"$BUILD/flow.log" 2>&1; then
  tail -n 30 "$BUILD/flow.log" >&2
  fail "the ORFS flow stopped, see $BUILD/flow.log"
fi
echo "flow: ORFS finished in $(($(date +%s) - start)) s" | tee "$BUILD/run_time.txt"

# SLOW AND FAST CORNERS, ONE LIBERTY A SESSION
RESULTS=$BUILD/results/$PLATFORM/gt_cal/base
for corner in slow fast; do
  FLOW_CORNER=$corner FLOW_LIBERTY=${LIBERTY[$corner]} FLOW_RESULTS=$RESULTS FLOW_SDC=$BUILD/gt_cal.sdc \
    sta -no_init -no_splash -threads 1 -exit "$ROOT/flow/sta.tcl" >"$BUILD/sta_$corner.rpt" 2>&1 ||
    fail "OpenSTA failed at the $corner corner, see $BUILD/sta_$corner.rpt"
done
echo "flow: done in $(($(date +%s) - start)) s" | tee -a "$BUILD/run_time.txt"

python3 "$ROOT/flow/flow_figures.py" "$BUILD"
touch "$BUILD/done"
