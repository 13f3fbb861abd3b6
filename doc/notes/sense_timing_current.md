# Supply current over its limit after the read sense gate

The clean-clone CI run of commit 3ac8c43 missed supply_current: 151.228 uA at tt against at most
150 uA, where commit 92abaca had drawn 142.33 uA on the same flipping-write stimulus
(doc/notes/flipping_writes.md). Between the two, the control block took the read sense gate: one
NOR on the replica line ends WLEN and raises SAE two inverters later, and SAI follows SAE through
an inverter and a NAND2 (sense_timing in cells/control.sp, doc/notes/read_timing.md). The power
bench at tt on commit 3ac8c43 gave the same 151.228 uA here
(`signoff sim signoff/sram16x16.toml power --corner tt`, extracted columns).

## Cause

Each of the new gates was sized for its edge alone. A run of that power deck for each change below,
with ngspice on the deck and cell netlist that `signoff sim` wrote and one gate size edited in the
netlist, shows where the 9 uA went (tt, extracted columns, 64 of 64 cells flipped in every run):

| change to commit 3ac8c43 | supply current (uA) |
|---|---|
| none | 151.23 |
| row decoder back to its earlier NAND3 (wp 1.8 um) and driver (wn 2.4 um) | 151.44 |
| WLEN's NOR back to wn 4 um, wp 8 um | 149.89 |
| the replica line's NOR back to wn 0.6 um, wp 4 um | 149.76 |
| SAE's two inverters at half size | 149.41 |
| SAI's inverter and NAND2 at half size | 148.06 |
| SAE's and SAI's gates at half size | 146.13 |

SAI is the costly one: it rises in every cycle, in a read after SAE and in a write with WEN_B, and
its NAND2 of 5 and 10 um drove the 32 isolation gates with drains and gates of its own as large as
that load.

## Fix

The four gates of sense_timing are at half their sizes (commit e3a2302). SAE's pull-up of 8 um for
83 fF of tails still puts SAE ahead of the wordline's fall. The NOR on the replica line and WLEN's
NOR keep their sizes, since their thresholds and edges set where the read ends.

The timing moved as follows (control bench, schematic control and decoder; `signoff sim
signoff/sram16x16.toml control --corner C`, commits 6e972b1 before and e3a2302 after):

| corner | split at SAE (mV) | 0-side bitline swing (mV) | SAI after SAE (ps) | cycle (ns) |
|---|---|---|---|---|
| tt | 252.1 to 270.9 | 324.7 to 307.5 | 72.7 to 97.5 | 3.34 to 3.20 |
| ss | 212.5 to 232.6 | 274.9 to 258.7 | 115.2 to 157.6 | 4.96 to 4.74 |
| ff | 259.5 to 273.7 | 343.2 to 328.8 | 51.5 to 67.2 | 2.53 to 2.44 |
| sf | 205.6 to 222.0 | 272.2 to 261.6 | 89.9 to 120.2 | 4.02 to 3.86 |
| fs | 285.8 to 303.1 | 365.2 to 343.6 | 63.8 to 85.0 | 3.00 to 2.87 |

The lighter kill node lets WLEN fall sooner, so the bitline swings less, and SAE comes later on
its slower edge, so the split is larger. On the extracted columns at commit e3a2302: read at ss
2.590 ns at -40 C and 2.573 ns at 85 C with 229.9 and 229.5 mV of split (read bench); readyield 2
of 2 at ss (split 125.4 mV against 34.2 mV of offset, QLE margin 516 ps) and at sf (120.1 mV,
34.7 mV, 487 ps); offset sigma at ss 7.19 mV with mean -3.11 mV over 100 samples (saoffset).
