# End of the read wordline and the order of SAE and SAI

## Wordline that outlived SAE

In a read the wordline fell about 0.4 ns after SAE at ss, and the 0-side bitline went on to about
0.55 V: a swing of 530 mV where 211 mV of split was needed at SAE, which precharge paid back in
every read of every column (read bench at ss, extracted columns, commit 61aa65b).

Cause: WLEN was ended by a copy of SAE, after which the wordline still had WLEN's NOR, the row's
NAND3 and the driver to go, with the driver's 2.4 um pull-down on about 47 fF of extracted
wordline.

Fix (cells/control.sp, cells/row_decoder.sp):
- One NOR gate on the replica line (the read sense gate, `xkil`) ends WLEN, and SAE rises two
  inverters after it (subcircuit sense_timing). The wordline's fall and SAE's rise then run side
  by side, and the wordline starts to fall just after SAE.
- WLEN's NOR has a 6 um pull-down. With 10 um the wordline was already 28 ps past its half-supply
  fall when SAE got there at ss.
- The row's driver has a 4.8 um pull-down and its NAND3 3 um pull-ups. The heavier driver gate
  slows the wordline's rise, so RWL now leads the rows by about 180 ps at ss instead of 100 ps.

SAE no longer waits for a level of the replica line. RWL falls three gates after the sense gate
fires, so the line stops falling soon after. Were SAE taken from a lower level of the line, it
might never come. The trip inverter, which starts the delay line that ends the cycle, switches
below the sense gate's threshold (8 to 58 mV lower in dc runs over the corners). The control bench
therefore prints how far the line falls past its level at the trip (rbl_past_trip_mv): 204 mV at
ss and 332 to 496 mV elsewhere.

A read now ends at the delay line's second tap, and QLE stays open from SAE to that tap. Ended at
the first tap, with SAE three gates after the sense gate, QLE stayed open only 0.33 ns at ss,
against 0.74 ns now.

## SAI ahead of SAE

SAE and SAI came from two gates in parallel on the replica line, and their sizes alone set which
rose first. A 10 to 20 ps lead of SAI had already lost a 4-sigma-weak read at ss
(doc/notes/read_yield.md), the crossings left 6.7 ps at ff and 7.4 ps at fs cold, and no mismatch
run covered that skew.

Fix: in a read SAI is SAE delayed by an inverter and a NAND2 (sense_timing in cells/control.sp),
and in a write WEN holds it high. SAI therefore lags SAE by construction at every corner and
under mismatch, by two gates. The offset bench (benches/saoffset.sp) drives the amplifier through
the same sense_timing subcircuit, from a replica-line edge, with the other 15 amplifiers' gates
and the wire of each line as line charge, so it sees the control block's own edges and lag.

## Read timing at every corner

`signoff sim signoff/sram16x16.toml control --corner C` on commit e3a2302, whose sense_timing
gates are at half the sizes of commit 6e972b1 (doc/notes/sense_timing_current.md): control block
and row decoder as schematics, one schematic column with its output latch, the other 15 columns as
wordline and line loads. Swing is the 0-side bitline's fall from its precharged level in the first
read.

| corner | CLK to SAE (ns) | split at SAE (mV) | bitline swing (mV) | wordline fall after SAE (ps) | SAI after SAE (ps) | QLE open (ns) | line past the trip (mV) | internal cycle (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.239 | 270.9 | 307.5 | 22.8 | 97.5 | 0.620 | 370.8 | 3.20 |
| ss | 1.968 | 232.6 | 258.7 | 36.5 | 157.6 | 0.704 | 207.0 | 4.74 |
| ff | 0.889 | 273.7 | 328.8 | 15.4 | 67.2 | 0.579 | 496.9 | 2.44 |
| sf | 1.594 | 222.0 | 261.6 | 34.6 | 120.2 | 0.640 | 334.5 | 3.86 |
| fs | 1.072 | 303.1 | 343.6 | 14.6 | 85.0 | 0.607 | 411.8 | 2.87 |

At ss the swing is 259 mV against 530 mV before the sense gate, inside the aim of 300 mV. At the
fast corners it stays above 300 mV, because the split at SAE is larger there too. The internal
cycle at ss (4.74 ns) is longer than with the first tap because a read now ends at the second tap,
and it fits the plan's 5 ns. On commit 6e972b1, with the sense gates at twice these sizes, SAI
followed SAE by 52 to 115 ps and the split at SAE was 206 to 286 mV (the same bench); the larger
gates drew 5 uA more supply current at tt.
