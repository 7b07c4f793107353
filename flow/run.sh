#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh      Route cal_search and time it at two corners
# ----------------------------------------------------------------------------
set -euo pipefail

CAELTONE_ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
SIGNOFF_DIR=${SIGNOFF_DIR:-$(mktemp -d)}
WORK_HOME=$SIGNOFF_DIR/orfs
export CAELTONE_ROOT FLOW_HOME PDK_ROOT WORK_HOME
export TMPDIR=/tmp

RULES_DIR=$PDK_ROOT/sky130A/libs.tech/openlane
RESULTS=$WORK_HOME/results/sky130hd/cal_search/base
LOGS=$WORK_HOME/logs/sky130hd/cal_search/base
REPORTS=$WORK_HOME/reports/sky130hd/cal_search/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# ============================================================================
# Flow
# ============================================================================

# The work folder is this script's own, so a stale one is removed.
rm -rf "$WORK_HOME"
mkdir -p "$WORK_HOME"

# Tie cells get a site of space on each side before every legalisation,
# because conb_1 beside some cells breaks npc.2.
cat > "$WORK_HOME/tie_padding.tcl" <<'HOOK'
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
HOOK

# post-CTS repair
cat > "$WORK_HOME/post_cts.tcl" <<'HOOK'
set ::clock_tree_built 1
read_sdc $::env(CAL_SEARCH_SDC)
repair_timing_helper
source $::env(WORK_HOME)/tie_padding.tcl
detailed_placement
check_placement -verbose
HOOK

if ! (cd "$WORK_HOME" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$CAELTONE_ROOT/flow/config.mk") > "$SIGNOFF_DIR/flow.log" 2>&1; then
  tail -n 30 "$SIGNOFF_DIR/flow.log" >&2
  fail "the flow stopped, see $SIGNOFF_DIR/flow.log"
fi

# ============================================================================
# Abstract
# ============================================================================

# The routed GDS and the LEF abstract go to build/search, beside the analog
# macro in build/gds and build/lef, for the integrator who joins the two.
if ! (cd "$WORK_HOME" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$CAELTONE_ROOT/flow/config.mk" generate_abstract) > "$SIGNOFF_DIR/abstract.log" 2>&1; then
  tail -n 30 "$SIGNOFF_DIR/abstract.log" >&2
  fail "the abstract stopped, see $SIGNOFF_DIR/abstract.log"
fi
for view in 6_final.gds cal_search.lef; do
  [[ -s $RESULTS/$view ]] || fail "the flow left no $view"
done
mkdir -p "$CAELTONE_ROOT/build/search"
cp "$RESULTS/6_final.gds" "$CAELTONE_ROOT/build/search/cal_search.gds"
cp "$RESULTS/cal_search.lef" "$CAELTONE_ROOT/build/search/cal_search.lef"

# ============================================================================
# Routing violations
# ============================================================================

# The last count of the detailed router is its final one, and the DRC
# report must list exactly as many.
route_log=$LOGS/5_2_route.log
route_report=$REPORTS/5_route_drc.rpt
[[ -f $route_log && -f $route_report ]] || fail "the detailed router left no log or report"
grep -q 'DRT-0198' "$route_log" || fail "detailed routing did not complete"
route_violations=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[[ $route_violations =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"
listed=$(grep -c 'violation type' "$route_report" || true)
[[ $listed == "$route_violations" ]] \
  || fail "the router counted $route_violations violations, its report lists $listed"

# ============================================================================
# Timing
# ============================================================================

# Liberty as the flow used it, extraction rules by corner
declare -A LIBERTY
while read -r name value; do
  LIBERTY[${name%_LIB_FILES:}]=$value
done < <(cd "$WORK_HOME" && make -s -f "$FLOW_HOME/Makefile" \
           DESIGN_CONFIG="$CAELTONE_ROOT/flow/config.mk" print-SLOW_LIB_FILES print-FAST_LIB_FILES)
declare -A RULES=([SLOW]=max [FAST]=min)

[[ -f $RESULTS/6_final.odb ]] || fail "no routed odb"

declare -A FIGURE
for corner in slow fast; do
  key=${corner^^}
  [[ -f ${LIBERTY[$key]:-} ]] || fail "no $corner Liberty in the configuration"
  STA_CORNER=$corner \
  STA_LIBERTY=${LIBERTY[$key]} \
  STA_RULES=$RULES_DIR/rules.openrcx.sky130A.${RULES[$key]}.calibre \
  STA_ODB=$RESULTS/6_final.odb \
  STA_SDC=$CAELTONE_ROOT/flow/cal_search.sdc \
  STA_SPEF=$SIGNOFF_DIR/cal_search_$corner.spef \
    openroad -no_init -no_splash -exit -threads 2 "$CAELTONE_ROOT/flow/sta.tcl" \
    > "$SIGNOFF_DIR/sta_$corner.log" 2>&1 \
    || fail "timing at the $corner corner stopped, see $SIGNOFF_DIR/sta_$corner.log"
  for check in setup hold; do
    name=${check}_slack_${corner}_ns
    value=$(sed -n "s/^$name = \(.*\)$/\1/p" "$SIGNOFF_DIR/sta_$corner.log")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $name in $SIGNOFF_DIR/sta_$corner.log"
    FIGURE[$name]=$value
  done
done

# ============================================================================
# Figures
# ============================================================================

echo "route_violations = $route_violations"
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
  echo "$name = ${FIGURE[$name]}"
done
