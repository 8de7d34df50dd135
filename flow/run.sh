#!/usr/bin/env bash
# jalousie_seq through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/flow
timing=$work/timing

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "no sky130A under PDK_ROOT"
rc_rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# Yosys's ABC can hang under a long TMPDIR.
export TMPDIR=/tmp
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=2)

setting() {
  local value
  value=$("${orfs[@]}" -s "print-$1" 2>/dev/null | sed -n "s/^$1: *//p") || true
  [ -n "$value" ] || fail "the flow gives no $1"
  echo "$value"
}

# Stock flow, then its KLayout DRC
# The flow's Makefile does not see changes to config.mk or the step
# scripts, so every run starts from an empty work folder.
rm -rf "$work"
mkdir -p "$timing"
"${orfs[@]}" > "$work/flow.log" 2>&1 || fail "the flow stopped, see $work/flow.log"
"${orfs[@]}" drc > "$work/drc.log" 2>&1 || fail "the flow's DRC stopped, see $work/drc.log"

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)

# Each corner alone, with its own RC
for corner in slow fast; do
  case $corner in
    slow) lib=$(setting SLOW_LIB_FILES); rc=max ;;
    fast) lib=$(setting FAST_LIB_FILES); rc=min ;;
  esac
  [ -f "$lib" ] || fail "no Liberty file for the $corner corner ('$lib')"

  JALOUSIE_ODB=$results/6_final.odb \
  JALOUSIE_LIB=$lib \
  JALOUSIE_RC_RULES=$rc_rules.$rc.calibre \
  JALOUSIE_SDC=flow/constraint.sdc \
  JALOUSIE_SPEF=$timing/$corner.spef \
  JALOUSIE_REPORT=$timing/$corner.rpt \
    openroad -no_init -exit -threads 2 flow/corner_timing.tcl > "$timing/$corner.log" 2>&1 ||
    fail "timing at the $corner corner stopped, see $timing/$corner.log"
done

# Figures
python3 -m jalousie_meas flow \
  --route "$logs/5_2_route.json" --drc "$reports/6_drc.lyrdb" \
  --slow "$timing/slow.rpt" --fast "$timing/fast.rpt" ||
  fail "the flow's reports could not be read"
