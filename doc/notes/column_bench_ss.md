# Column bench read at ss

The first column bench drove the extracted column from sources with fixed typical timing and
sampled SO and SOB 0.3 ns after SAE. At ss the column read both values the right way, but the
outputs were only 0.24 and -0.19 V apart at that moment, so bits_ok was 2 (column bench, extracted
column, ss). The other four corners gave 4.

## Cause

The fault was in the bench, not in the column. At ss the split at SAE was 163 mV on the extracted
bitline, and the amplifier at -40 C needs more than 0.3 ns to resolve it. The same run sampled
0.4 ns after SAE gave 0.85 and -0.75 V, and 0.5 ns gave 1.08 and -1.07 V. The macro never samples
the amplifier at a fixed time. Its output latch is open from SAE to the first tap of the control
block's delay line, which stretches with the corner.

## Fix

The column bench now runs the extracted column from the macro's own blocks: the control block, the
row decoder, the power header and an output latch, each from its schematic. CLK, CS, WE, A and D
come through 1 kohm with 100 ps edges. ISO holds the control block in reset for the first 15 ns,
then the bench writes a 1 into row 3, reads it, writes a 0 and reads it, one cycle every 10 ns.
The writes take the control's WEN and BOOST, so the bitline is boosted as in the macro, and the
reads take its SAE, SAI and QLE. A write counts when the cell holds the value just before the next
clock edge, and a read counts when Q of the output latch does (above 0.8 VDD or below 0.2 VDD).

The other fifteen columns are lumped capacitors taken from the column_loads bench (extracted column,
schematic output latch), fifteen times one column's charge in a step of the line at tt. The macro's
estimated wire of 14 fF sits on each control line as in cells/sram16x16.sp. The five corners give
line charges within 9 % of the tt figures.

| line | one column at tt | other fifteen columns |
|---|---|---|
| PRE_N | 4.12 fF | 62 fF |
| WEN | 5.51 fF | 83 fF |
| BOOST | 3.72 fF | 56 fF |
| SAE | 4.31 fF | 65 fF |
| SAI | 1.41 fF | 21 fF |
| QLE (output latch) | 4.19 fF | 63 fF |
| each wordline | 2.94 fF | 44 fF |
| DW1 to DW15 | 6.00 fF | 6 fF on each line |

The wordline figure is the charge that wordline 3 of the extracted column takes in a step to VDD.
It holds the two access gates of one cell and the column's 4.1 um of Metal3, and is 2.91 to 2.97 fF
over the corners.

## Results

Column bench, `signoff sim signoff/column.toml column --corner C`, extracted column and amplifier
with the control, decoder, header and latch from their schematics, bench of commit 569fba5.

| corner | bits_ok | split at SAE, smaller read | QLE closes after the latch flips | CLK to Q, slower read | boosted bitline, shallower write |
|---|---|---|---|---|---|
| tt | 4 | 123.5 mV | 257 ps | 1.479 ns | -142.8 mV |
| ss | 4 | 101.0 mV | 201 ps | 2.371 ns | -133.5 mV |
| sf | 4 | 98.7 mV | 238 ps | 1.885 ns | -120.9 mV |
| ff | 4 | 142.5 mV | 271 ps | 1.050 ns | -150.9 mV |
| fs | 4 | 150.0 mV | 261 ps | 1.277 ns | -166.6 mV |

The column thus writes and reads both values at every corner after extraction. `signoff run
signoff/column.toml` still counts column_write_read as met on the schematic only, because the
control block, the row decoder, the header and the output latch in the bench have no layout of
their own, so the row stays on the pending list until they are drawn.

The split at SAE in the table above is 99 to 150 mV, because control.sp still had the replica load
that was sized on the schematic column. With the replica gate sized again on the extracted bitline
(doc/notes/replica_split.md) the same bench gives:

| corner | bits_ok | split at SAE, smaller read | QLE closes after the latch flips | CLK to Q, slower read | boosted bitline, shallower write |
|---|---|---|---|---|---|
| tt | 4 | 276.3 mV | 252 ps | 1.559 ns | -142.5 mV |
| ss | 4 | 233.9 mV | 197 ps | 2.498 ns | -132.2 mV |
| sf | 4 | 225.7 mV | 235 ps | 1.993 ns | -121.3 mV |

Column bench, `signoff sim signoff/column.toml column --corner C`, extracted column, this revision.
The macro's read bench, whose other fifteen columns are extracted instances and not lumped loads,
gives 211 mV at ss; the cause of the difference was not looked into.
