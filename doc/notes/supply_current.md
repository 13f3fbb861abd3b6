# Supply current over its limit

The power bench draws 189.9 uA at tt, 50 MHz, alternating reads and writes, against 150 uA
(power bench, schematic). At 1.2 V and 20 ns a cycle that is 4.6 pJ a cycle on average over
reads and writes, against the plan's 1.3 pJ a write and 1 pJ a read; the bench does not split
it between reads, writes and the time between cycles.

Seen in a read of word 0 at tt (checkerboard bench, 180 ns cycle, column 0, schematic):

- BL-BLB split at the rising SAE edge is about 450 mV against the 200 mV budget, the open
  finding of doc/notes/replica_split.md.
- The wordline stays high 0.56 ns after SAE rises, and the read bitline falls to ground.
- The other bitline falls by about 250 mV while SAE rises; the likely path is the isolation
  (SAI) still passing the sense amplifier's falling nodes to both bitlines, not yet checked.

Cause: not yet measured apart. The three points above each cost bitline charge of 16 columns in
every read; the share of the control block's registers and wires in each cycle is not known.

Fix: none yet, so supply_current stays on the pending list. Next, in this order: end the
wordline at SAE; isolate the sense amplifier before it regenerates; close the replica split
(replica_split.md); then take the energy of each block from the power bench.
