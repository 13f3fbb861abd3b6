#!/usr/bin/env bash
# work folder $SIGNOFF_DIR, else build/seqflow; never inside FLOW_HOME
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${SIGNOFF_DIR:-$root/build/seqflow}")"

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold the stock flow"; exit 1; }
case "$work/" in "$(realpath -m "$FLOW_HOME")"/*) echo "work folder $work lies in FLOW_HOME"; exit 1 ;; esac
mkdir -p "$work"

# stock flow through the final report, from a clean folder
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
cd "$work"
TIMEFORMAT='%U %S'
{ time make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  PROJECT_ROOT="$root" finish > "$work/flow.log" 2>&1; } 2> "$work/flow.time" \
  || { tail -n 30 "$work/flow.log"; echo "stock flow failed"; exit 1; }

results="$work/results/ihp-sg13g2/wake_sequencer/base"
logs="$work/logs/ihp-sg13g2/wake_sequencer/base"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [ -s "$file" ] || { echo "missing $file"; exit 1; }
done

# routed timing, each corner loaded alone
for corner in slow fast; do
  if [ "$corner" = slow ]; then lib="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
  else lib="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"; fi
  cat > "$work/sta_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $lib
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_slack [expr {[sta::worst_slack_cmd min] * 1e9}]"
exit
TCL
  openroad -no_init -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 || { tail -n 20 "$work/sta_$corner.log"; echo "timing at $corner failed"; exit 1; }
done

# the sequencer bench again, on the routed netlist with the kit's cell models; Icarus prints a
# 'sorry' for each ifnone on an edge in those models and drops only their specify paths
iverilog -g2012 -I "$root" -o "$work/gate.vvp" "$results/6_final.v" "$platform/verilog/sg13g2_stdcell.v" \
  "$root/model/sram16x16.sv" "$root/tb/seqtb.sv" > "$work/gate_compile.log" 2>&1 \
  || { cat "$work/gate_compile.log"; echo "gate-level compile failed"; exit 1; }
vvp -n "$work/gate.vvp" > "$work/gate.log" || { tail -n 20 "$work/gate.log"; echo "gate-level run failed"; exit 1; }

python3 "$root/tools/seqflow_figures.py" "$work" "$logs/5_2_route.json"
