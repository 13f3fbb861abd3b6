# Start of the macro benches

## Failure

Every macro bench started its transient with `uic`, so each periphery node without an initial
condition started at 0 V, and the periphery powered up through the header under reset in the
first nanoseconds of every access bench. The step control that CI used worked only from the
initial states that CI happened to use. Two read and write patterns on sixteen extracted columns,
with the checkerboard's own step control (gear, reltol 1e-4, trtol 30, KLU), stopped at sf at
2.67 ns with 'timestep too small; trouble with node "sleep"', under reset and before any input
moved, when the array started from the checkerboard instead of its inverse. VDDP was still at 0.62
to 0.77 V at 4 ns. A cut of one such deck ran through with SLEEP driven through 1 ohm, with trtol
15, or with VDDP starting at VDD, which is a change of step history and not a cure. The node named
is the first node of the deck that fails the convergence test, not the one that runs away
(doc/notes/timestep_too_small.md).

## Fix

The macro benches (checkerboard, read, readyield, power, energy) take their transient from an
operating point (`tran` without `uic`). While ngspice finds it, every preloaded cell and output
latch is held by its `.ic`, and ISO is high, so the control block is in reset and VDDP sits at
VDD through the header. The power-up is left to the wake-up at the checkerboard's tail, where
VDDP is bled to 0 V and the header turns on again under the sequencer.

A failed operating point can end as a transient one with latches anywhere, so each bench checks
its first time point (tools/macro_bench.py, start_check): VDDP at 95 % of VDD or more, and every
preloaded cell and every output latch with its two nodes at least 80 % of VDD apart in the
preloaded direction. A node that is missing or can't be read counts as away. Otherwise the deck
prints the count of nodes away and ends ngspice with exit code 1 before any figure is printed, so
every row of that bench fails. tests/test_macro_bench.py runs the check on sources at the right
levels, with one cell or latch flipped, with VDDP low and with a node missing.

In the checkerboard the sequencer drives ISO. Every d_cosim output is 0 until Icarus has run, so
the bench's power-on reset is ORed into ISO until 3 ns, after the sequencer's own reset has set it
(doc/notes/checkerboard_sequencer.md).

At sf the operating point needs ngspice's dynamic gmin stepping, which completes, and the check
passes.

## Runs

`signoff sim signoff/sram16x16.toml checkerboard --corner sf` (the committed deck, which starts
from the inverse) and `signoff sim corners/starts.toml checkerboard_from_checkerboard --corner sf`
(the same deck written with `--start checkerboard`), on commit 1a6cbf4, extracted columns with the
schematic periphery, two runs side by side:

| initial contents | bits_ok | wake_bits_ok | t_wake_ns | time points | iterations | analysis s |
|---|---|---|---|---|---|---|
| inverse | 512 | 256 | 61.788 | 13626 | 60859 | 1248.5 |
| checkerboard | 512 | 256 | 61.788 | 13636 | 60828 | 1233.9 |

Read bench at ss from the operating point (commit 332f429): read access 2.435 ns at -40 C and
2.421 ns at 85 C, split at SAE 211.0 and 213.0 mV, the same as the runs that started with `uic`.

## Every corner from both starts

`make -j 5 starts` on commit e3a2302 (the sense gates at half size, doc/notes/sense_timing_current.md)
runs the committed checkerboard, which starts from the inverse, and the same deck written with
`--start checkerboard`, at all five corners: extracted columns, schematic periphery, the sequencer
in Icarus, five to eight simulations side by side on 8 cores. Table from tools/starts_table.py:

| corner | initial contents | result | bits_ok | wake_bits_ok | t_wake_ns | time points | iterations | analysis s |
|---|---|---|---|---|---|---|---|---|
| tt | inverse | ran to the end | 512 | 256 | 61.4445 | 15989 | 70187 | 1777.26 |
| tt | checkerboard | ran to the end | 512 | 256 | 61.4445 | 16005 | 70162 | 1764.92 |
| ss | inverse | ran to the end | 512 | 256 | 62.4289 | 15113 | 68190 | 1721.65 |
| ss | checkerboard | ran to the end | 512 | 256 | 62.4289 | 15097 | 68084 | 1716.96 |
| ff | inverse | ran to the end | 512 | 256 | 60.975 | 15910 | 68275 | 1716.32 |
| ff | checkerboard | ran to the end | 512 | 256 | 60.975 | 15933 | 68264 | 2003.35 |
| sf | inverse | ran to the end | 512 | 256 | 61.9187 | 15139 | 67045 | 1972.18 |
| sf | checkerboard | ran to the end | 512 | 256 | 61.9188 | 15152 | 67147 | 1962.99 |
| fs | inverse | ran to the end | 512 | 256 | 61.2172 | 16310 | 70670 | 2063.39 |
| fs | checkerboard | ran to the end | 512 | 256 | 61.2172 | 16336 | 70667 | 2070.4 |

Both starts give the same bits and the same wake time to 0.1 ps at every corner, with iteration
counts within 0.2 %. The seconds of a run follow the machine's load more than the start: 24.5 to
29.3 ms an iteration here.

## Solver

The read and readyield decks ran with ngspice's default Sparse solver. From the operating point,
which at ss needs gmin stepping, the readyield bench at ss had not ended after 25 minutes (it took
92 s from `uic`). Cut to 12 ns outside signoff, the deck took 425 s with Sparse, about 0.6 s an
iteration, and 60 s with KLU, 20 ms an iteration, of which about 50 s are the operating point.
Skipping the direct Newton attempt (`noopiter`) saved 7 s and was not taken. Fix: read and
readyield take KLU like the other macro benches (READ_OPTIONS in tools/macro_bench.py). The
readyield bench at ss then read 2 of 2 with a split of 110.1 mV and 37.0 mV of offset applied,
66.2 s of analysis, 3261 iterations (commit after 332f429), as it did from `uic`.

The model bench's transistor read, which also starts from an operating point, failed at ss once
the read sense gate was in (commit 6e972b1): dynamic and true gmin stepping and source stepping
all failed with Sparse, and the transient operating point stopped on 'timestep too small'. The same
deck with KLU converged by dynamic gmin stepping and read in 2107 iterations. Fix: every block deck
of the model bench takes KLU (tools/model_bench.py, title_and_includes).
