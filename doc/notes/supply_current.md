# Supply current over its limit

The power bench draws 189.9 uA at tt, 50 MHz, alternating reads and writes, against 150 uA
(power bench, schematic); with 14 to 17 uA between cycles, a write takes about 4.7 pJ and a read
about 4.2 pJ, against the plan's 1.3 pJ and 1 pJ.

Seen in a read of word 0 at tt (checkerboard bench, 180 ns cycle, column 0, schematic):

- BL-BLB split at the rising SAE edge is about 450 mV, where the sense amplifier needs about
  200 mV: the replica bitline fires SAE late.
- The wordline stays high 0.56 ns after SAE rises, and the read bitline falls to ground.
- The other bitline falls by about 250 mV while SAE rises; the likely path is the isolation
  (SAI) still passing the sense amplifier's falling nodes to both bitlines, not yet checked.

Cause: not yet measured apart. The three points above each cost bitline charge of 16 columns in
every read; the share of the control block's registers and wires in each cycle is not known.

Fix: none yet, so supply_current stays on the pending list. Next, in this order: end the
wordline at SAE; isolate the sense amplifier before it regenerates; retime the replica bitline
for a 200 mV split at ss; then take the energy of each block from the power bench.
