#!/usr/bin/env bash
# work folder $SIGNOFF_DIR, else build/seqtb
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/seqtb}"
mkdir -p "$work"
cd "$root"

iverilog -g2012 -Wall -I "$root" -o "$work/seqtb.vvp" rtl/wake_sequencer.sv model/sram16x16.sv tb/seqtb.sv
vvp -n "$work/seqtb.vvp" | tee "$work/seqtb.log"

# the figures come from the end of the run, exactly once each
for figure in checks failures unknowns; do
  count=$(grep -c -E "^$figure = [0-9]+$" "$work/seqtb.log" || true)
  [ "$count" = 1 ] || { echo "$figure not printed once"; exit 1; }
done
