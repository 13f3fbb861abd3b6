#!/usr/bin/env bash
# Runs the kit's stock OpenROAD flow on rtl/wake_sequencer.sv and prints slack_slow_ns,
# slack_fast_ns and violations. Work folder: $SIGNOFF_DIR, else build/seqflow.
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/seqflow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold the stock flow"; exit 1; }
case "$work" in "$FLOW_HOME"*) echo "work folder $work lies in FLOW_HOME"; exit 1 ;; esac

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

python3 - "$work" "$logs/5_2_route.json" <<'PY'
import json, re, sys
work, route = sys.argv[1], sys.argv[2]

user, system = (float(value) for value in open(f"{work}/flow.time").read().split())
print(f"flow_cpu_s = {user + system:.1f}")

def slack(corner, kind):
    text = open(f"{work}/sta_{corner}.log").read()
    found = re.findall(rf"^{kind}_slack (\S+)$", text, re.M)
    if len(found) != 1:
        sys.exit(f"no {kind} slack in sta_{corner}.log")
    return float(found[0])

for corner in ("slow", "fast"):
    setup, hold = slack(corner, "setup"), slack(corner, "hold")
    print(f"setup_slack_{corner}_ns = {setup:.3f}")
    print(f"hold_slack_{corner}_ns = {hold:.3f}")
    print(f"slack_{corner}_ns = {min(setup, hold):.3f}")

metrics = json.load(open(route))
key = "detailedroute__route__drc_errors"
if key not in metrics:
    sys.exit(f"no {key} in {route}")
print(f"violations = {int(metrics[key])}")
key = "detailedroute__antenna__violating__nets"
if key not in metrics:
    sys.exit(f"no {key} in {route}")
print(f"antenna_nets = {int(metrics[key])}")
PY
