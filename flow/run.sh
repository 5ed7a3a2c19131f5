#!/usr/bin/env bash
set -euo pipefail

# A make above this script hands its flags and command-line variables down in
# MAKEFLAGS, and the flow must not inherit them.
unset MAKEFLAGS MFLAGS MAKELEVEL

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
flow_args=(-C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

flow_var() {
  local value
  value=$(make -s "${flow_args[@]}" "print-$1" | sed -n "s/^$1: //p")
  [[ -n $value ]] || { echo "run.sh: the flow does not set $1" >&2; return 1; }
  echo "$value"
}

# STOCK FLOW
# The work area is cleared first, so stale stages never stand in for the current sources.
rm -rf "$work"
mkdir -p "$work"
if ! make "${flow_args[@]}" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$(flow_var RESULTS_DIR)
reports=$(flow_var REPORTS_DIR)
logs=$(flow_var LOG_DIR)

# CORNER TIMING
# The flow reports one slack over both corners, so each corner is timed again on its own.
# Preset and clear arcs are enabled, so that the clears from arm and probe_arm are
# timed through the capture flops into the synchronisers in the clk domain. The
# assertion of rst_n is then timed through every register too, so the setup figure
# can lie below the flow's own.
cat > "$work/corner.tcl" <<'TCL'
read_db $::env(CORNER_RESULTS)/6_final.odb
foreach liberty $::env(CORNER_LIBERTY) { read_liberty $liberty }
read_spef $::env(CORNER_RESULTS)/6_final.spef
read_sdc $::env(CORNER_SDC)
set_propagated_clock [all_clocks]
set sta_preset_clear_arcs_enabled 1
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
TCL

corners=()
for corner in slow fast; do
  liberty=$(flow_var "${corner^^}_LIB_FILES")
  if ! CORNER_RESULTS=$results CORNER_LIBERTY=$liberty CORNER_SDC=$root/flow/constraint.sdc \
      openroad -no_init -exit "$work/corner.tcl" > "$work/sta_$corner.log" 2>&1; then
    cat "$work/sta_$corner.log" >&2
    echo "run.sh: timing at the $corner corner failed" >&2
    exit 1
  fi
  corners+=(--corner "$corner=$work/sta_$corner.log")
done

# FIGURES
python3 "$root/scripts/flow_report.py" "${corners[@]}" \
  --route "$logs/5_2_route.json" --final "$reports/6_finish.rpt"
