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

# ROUTED DESIGN UNDER OPENSTA
# The corner timing and the tuning power read the routed design the same way, each with its own
# library set, and then run their own script.
cat > "$work/load.tcl" <<'TCL'
read_db $::env(STA_RESULTS)/6_final.odb
foreach liberty $::env(STA_LIBERTY) { read_liberty $liberty }
read_spef $::env(STA_RESULTS)/6_final.spef
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
TCL

# sta SCRIPT LIBERTY LOG [NAME=VALUE ...]: SCRIPT on the routed design, its output in LOG
sta() {
  local script=$1 liberty=$2 log=$3
  shift 3
  env STA_LOAD="$work/load.tcl" STA_RESULTS="$results" STA_LIBERTY="$liberty" \
    STA_SDC="$root/flow/constraint.sdc" "$@" openroad -no_init -exit "$script" > "$log" 2>&1
}

# CORNER TIMING
# The flow reports one slack over both corners, so each corner is timed again on its own.
# Preset and clear arcs are enabled, so that the clears from arm and probe_arm are
# timed through the capture flops into the synchronisers in the clk domain. The
# assertion of rst_n is then timed through every register too, so the setup figure
# can lie below the flow's own.
cat > "$work/corner.tcl" <<'TCL'
source $::env(STA_LOAD)
set sta_preset_clear_arcs_enabled 1
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
TCL

corners=()
for corner in slow fast; do
  liberty=$(flow_var "${corner^^}_LIB_FILES")
  if ! sta "$work/corner.tcl" "$liberty" "$work/sta_$corner.log"; then
    cat "$work/sta_$corner.log" >&2
    echo "run.sh: timing at the $corner corner failed" >&2
    exit 1
  fi
  corners+=(--corner "$corner=$work/sta_$corner.log")
done

# TUNING SIMULATION
# The routed netlist tunes from reset against the real-number model of the loop, and the
# bench dumps the activity of the controller from the release of rst_n to the end.
# The netlist runs with zero delay, because Icarus cannot parse the conditional
# IOPATH entries of the SDF that OpenSTA writes, so glitches are not counted.
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
power=$work/power
mkdir -p "$power"
if ! iverilog -g2012 -o "$power/power_tb" "$root/flow/power_tb.sv" \
    "$root/model/hustune_channel.sv" "$root/model/hustune_filter_model.sv" "$root/model/hustune_pair_model.sv" \
    "$root/model/hustune_pd_model.sv" "$results/6_final.v" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$power/iverilog.log" 2>&1; then
  cat "$power/iverilog.log" >&2
  echo "run.sh: the routed netlist does not compile" >&2
  exit 1
fi
if ! (cd "$power" && vvp -n power_tb +vcd=tuning.vcd) > "$power/sim.log" 2>&1 \
    || ! grep -q "^power_tb: pass" "$power/sim.log"; then
  cat "$power/sim.log" >&2
  echo "run.sh: the routed netlist did not tune, see $power/sim.log" >&2
  exit 1
fi

# TUNING POWER
cat > "$work/power.tcl" <<'TCL'
source $::env(STA_LOAD)
puts "Activity: default"
report_power -digits 4

# up and dn are clocks in the SDC, and the power engine would take their 100 ns period as
# the activity of the detector's clock trees. They pulse only a few times in a tuning, so
# both clocks are removed here and their nets keep the simulated activity.
delete_clock [get_clocks {up dn}]
read_vcd -scope power_tb/loop/ctrl $::env(POWER_VCD)
report_activity_annotation
puts "Activity: vcd"
report_power -digits 4

# NET ORIGINS
# Supply nets are skipped, because get_ports returns NULL for them.
set supplies {}
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    lappend supplies [$net getName]
  }
}
set origins [dict create]
foreach net [get_nets *] {
  if {[get_full_name $net] in $supplies} {
    continue
  }
  set drivers [concat [get_pins -quiet -of_objects $net -filter "direction == output"] \
                 [get_ports -quiet -of_objects $net -filter "direction == input"]]
  if {[llength $drivers] == 1} {
    dict incr origins [lindex [get_property [lindex $drivers 0] activity] 2]
  } else {
    dict incr origins undriven
  }
}
dict for {origin count} $origins {
  puts "Net activity: $origin $count"
}
TCL

liberty=$(flow_var TYP_LIB_FILES)
if ! sta "$work/power.tcl" "$liberty" "$work/power.log" POWER_VCD="$power/tuning.vcd"; then
  cat "$work/power.log" >&2
  echo "run.sh: the power report failed" >&2
  exit 1
fi

# FIGURES
python3 "$root/scripts/flow_report.py" "${corners[@]}" \
  --route "$logs/5_2_route.json" --final "$reports/6_finish.rpt" --activity "$work/power.log"
