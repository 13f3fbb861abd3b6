# CPU time of the benches

The plan's budget is 160 CPU minutes for the whole `.ci/run` with the drawn column's checks (180
once the model bench and the sequencer's flow are added), with 15 minutes a corner for the
checkerboard and 6 for the wake bench. The table below is of the first cut; the checkerboard on
this revision is in the last two sections, and the wake bench in the last one. Times below are of one ngspice thread from its deck to its log,
in `signoff sim signoff/sram16x16.toml BENCH --corner C` runs on a machine of 8 cores that ran up
to nine such runs side by side, so CPU time is at most that.

| bench | circuit | time of one run | runs in `signoff run` |
|---|---|---|---|
| checkerboard | macro, 64 cycles, 660 ns | 36.4 min (tt), 36.7 (ss), 38.3 (sf), 36.8 (fs), 32.0 (ff) | 5 corners |
| wake | macro, 530 ns | 19.1 min (tt), 18.9 (ss), 15.4 (sf), 13.9 (ff), 14.0 (fs) | 5 corners |
| power | macro, 270 ns | 9.4 min (tt) | tt |
| read | macro, 90 ns | 3.6 min | ss at -40 and 85 C |
| sleep | macro, operating point and 40 ns | 1.0 min | ff |
| control | control block and decoder, 90 ns | 84 s | none: no row reads it; `signoff sim` and `make corners` |
| decoder | row decoder, 100 ns | 23 s | none: no row reads it; `signoff sim` and `make corners` |
| column | one column, read and write | 12 s | none: no row reads it; `signoff sim` and `make corners` |
| wmargin | bitcell with write driver and boost | 11.5 s a sample | 100 samples at sf |
| write | column, boosted writes | 6 s | 5 corners, and the planted fault at 5 |
| saoffset | sense amplifier, offset search | 1.8 s a sample | 100 samples at tt, ss, sf |
| readstab | one bitcell, dc butterfly | 0.4 s a sample | 100 samples at fs, 1.08 and 1.32 V |
| header, latch | one block each | under 10 s | none: no row reads it; `signoff sim` and `make corners` |

## Clean-clone runs

The CPU time of a whole `.ci/run` follows the checkerboard, whose iteration count is set by the
circuit and the step control, while the time of one iteration is set by the machine. The machine is
a virtual one, and the same work has taken 21 to 33 ms an iteration on it, so each clean-clone run
is recorded with both. CPU minutes are from the script's own `times` line (user and system of the
script and its children), on 8 cores with `signoff run`'s own parallel runs unless the table says
otherwise. The iterations and the milliseconds an iteration are the checkerboard's, from its run
logs (iterations, and analysis seconds over iterations).

| commit | CPU minutes | wall time | checkerboard iterations a corner | ms an iteration | what else ran on the machine |
|---|---|---|---|---|---|
| 87facee | 173.5 | 23.8 min | 58,368 to 63,291, wake bench apart | 21.1 to 21.6 | not recorded |
| f1cee3d | 180.5 | 24.3 min | the same as 87facee | about 21 | not recorded |
| c680abe | 198.8 | 27.6 min | the same as 87facee | about 23 | not recorded |
| e271f66 | 275.3 | 46.5 min | 67,045 to 70,670, wake-up at its tail | 32.2 to 32.7 | not recorded |
| 74f085e | 250.4 | 41.6 min | the same as e271f66 | 29.3 to 29.6 | not recorded |
| 5c0bdb2 | 182.4 | 31.7 min | the same as e271f66 | 22.3 | nothing else |
| 5c0bdb2, pinned to 2 cores (taskset) | 174.3 | 90.7 min | the same as e271f66 | not recorded | nothing else |
| beef5ee | 232.0 | 39.3 min | the same as e271f66 | 27.0 to 27.3 | nothing else |
| 70d328c | 251.9 | 42.1 min | the same as e271f66 | 29.0 to 29.7 | nothing else |
| b81ac43 | 243.3 | 40.2 min | 65,611 to 69,849, retention at the tail | 25.9 | nothing else |
| f3327fe | 213.6 | 35.5 min | 65,611 to 69,849 | 23.0 | nothing else |
| ff1411f | 261.1 | 43.0 min | 64,944 to 70,062 | 27.2 to 28.2 | the power bench at ff in the last 8 minutes |

The two runs of 5c0bdb2 were made for the review of the repaired macro and are taken from its
record. Between e271f66 and 5c0bdb2 only documentation and one comment changed, so the 93 CPU minutes
between their runs are the machine's. A change of the circuit shows
as a change of the iteration count, and a run is compared with the budget of 200 CPU minutes at the
milliseconds an iteration that it had.

## The checkerboard over signoff's time-out

The first checkerboard run at tt did not end within signoff's default time-out of 30 minutes a
run. Cause: 64 cycles of a 2,900-device macro at reltol 1e-4 take about 51 minutes of one thread
with ngspice's own step control. Fix: the checkerboard bench has `minutes = 90` in
signoff/sram16x16.toml and runs at trtol 15 (below), which brings it to 32 to 38 minutes; the
plan's 15 minutes are still missed.

## Tolerance of the checkerboard

Every bench runs with the sign-off's `method=gear reltol=1e-4`. The first 120 ns of the
checkerboard at tt (ISO reset, then ten cycles of 10 ns) took, on the schematic:

| options | accepted time points | iterations | CPU s |
|---|---|---|---|
| reltol 1e-4 (the sign-off's) | 3398 | 18903 | 530 |
| reltol 1e-4, trtol 50 | 1419 | 9389 | 277 |
| reltol 1e-3 | 1214 | 7870 | 242 |
| reltol 1e-3, trtol 15 | 850 | 5813 | 148 to 174 |
| reltol 1e-3, trtol 50 | 191 | 2677 | 88 |

Each iteration costs about 25 ms, almost all of it in the PSP model evaluation of the 2,900
devices (ngspice's matrix load time), so CPU time follows the iteration count. reltol 1e-3 with
trtol 50 takes 19 time points a cycle, too few to follow a write, and was not used.

reltol 1e-3 failed: the full checkerboard stopped with 'timestep too small' at four of the five
corners (doc/notes/timestep_too_small.md), so reltol 1e-4 is kept.

ngspice takes a largest step of tstop/50 unless told, 13 ns for the checkerboard, longer than a
cycle; the macro benches set it to 500 ps (tools/macro_bench.py, tran_line).

The checkerboard keeps reltol 1e-4 and takes trtol 15 (`.options trtol=15` in its deck): the
whole bench then took 32 to 38 minutes a corner against 51 minutes at tt with ngspice's step
control and largest step, and gave 512 bits at every corner, as that run did at tt.
The macro's read and power benches keep ngspice's step control, and the wake bench took the checkerboard's options later.

Against the plan: the checkerboard takes 32 to 38 minutes of one thread a corner, not 15. In the whole
`.ci/run` on a clean clone (commit aedf4e2, SIGNOFF OPEN), `signoff run` spent 2511 s on its spec
check and the whole script took 46.5 minutes on 8 cores, not 25; its runs add up to 293.6
minutes, each counted from its deck to its log with eight runs side by side, so CPU time is at
most that (checkerboard 170.9, wake 73.9, wmargin 18.1, saoffset 10.7, power 9.6, read 7.2,
readstab 1.7, sleep 1.0, write 0.6), against 200. Both stay on the pending list (cpu_budget).
The next step is the time points of a cycle: in the reltol 1e-3 trial, 83 of the 110 time points
of a 10 ns cycle fell in its first half, where the self-timed pulses follow each other.

## Drawn column

Times of one thread on this revision, with the column and the amplifier extracted, each measured
by rerunning the deck that `signoff sim` wrote (ngspice's own iteration and time point counts; the
CPU seconds include about one second of start-up), and for the checks from `signoff run
signoff/column.toml --only CHECK -j 1`.

| step | circuit | time points | iterations | CPU s | runs in `signoff run` |
|---|---|---|---|---|---|
| make layout | column and amplifier | | | 0.4 | CI, before the configurations |
| drc | kit deck, column and amplifier | | | 12.0 | column |
| lvs | Magic and netgen, column and amplifier | | | 1.8 | column |
| pex | Magic, capacitance only | | | 1.6 | column |
| column | extracted column with the schematic control, decoder, header and output latch, two writes and two reads, 60 ns, tt | 1925 | 7431 | 71.1 | 5 corners |
| column | the same at ss | 1919 | 7509 | 60.3 | |
| column | the same at sf | 1911 | 7472 | 71.2 | |
| column | the same at ff | 1893 | 7214 | 54.5 | |
| column | the same at fs | 1950 | 7467 | 60.2 | |
| column_loads | extracted column and a schematic output latch, line charges, tt | 12580 | 27823 | 22.0 | none: no row reads it |
| write | extracted column, fs | 3330 | 7905 | 9.5 | 5 corners, and the footer fault at 5 |
| saoffset | extracted amplifier, one sample, tt | 10598 | 23366 | 3.4 | 100 samples at tt, ss, sf |
| wmargin | extracted column, one sample, sf (transient part) | 1952 | 4706 | 11.1 | 100 samples at sf |
| read | macro with extracted columns, ss -40 C, a copy of the deck with its node names rewritten for the extracted columns | | | 210 | 2 (ss at -40 and 85 C), once the names are fixed |

`signoff run signoff/column.toml -j 2` took 202 s of wall time and 347 s of CPU, against 94 s and
124 s while the column bench drove the column from sources at fixed times.
`signoff run signoff/sram16x16.toml --only faults -j 2` took 17.6 minutes and 34.4 CPU-minutes:
with no spec check in the run, signoff first ran every spec row on a clean copy, in which the
macro benches stopped at once on their initial conditions (doc/notes/macro_bench_node_names.md).

## Checkerboard and wake bench on the drawn column

Both benches keep the sign-off's `method=gear reltol=1e-4`, with `.options trtol=30 klu` in
their decks (tools/macro_bench.py, FUNCTIONAL_OPTIONS). Looser settings were tried on a rig (the
checkerboard cut to 17 cycles, 128 bits) and on whole runs, and are recorded in
doc/attempts/cpu_budget-1.md to cpu_budget-3.md: trtol 50 and 100 stopped whole checkerboards on
the Newton runaway (doc/notes/timestep_too_small.md), and looser Newton tolerances saved under
10 % of the iterations. About 92 % of the CPU time is ngspice's matrix load, the PSP evaluation of
the macro's devices, at 24 to 27 ms an iteration, so CPU time follows the iteration count.

Whole runs by `signoff sim signoff/sram16x16.toml BENCH --corner C`, one thread, one other
simulation beside it (extracted columns, schematic periphery):

| bench | corner | trtol | result | time points | iterations | CPU s |
|---|---|---|---|---|---|---|
| checkerboard | tt | 30 | 512 bits | 13787 | 61967 | 1320 |
| checkerboard | sf | 30 | 512 bits | 13189 | 59267 | 1260 |
| checkerboard | tt | 50 | 512 bits | 10918 | 51822 | 1224 |
| checkerboard | ss | 50 | 512 bits | 10420 | 51505 | 1201 |
| checkerboard | sf | 50 | stopped at 155.6 ns | 2472 | 27012 | 632 |
| wake | tt | 30 | 256 bits, 61.262 ns | 4398 | 18916 | 402 |
| wake | sf | 30 | 256 bits, 61.675 ns | 4320 | 18394 | 411 |

The wake bench prints t_wake_ns, a timing figure, so its looser step control was checked side by
side against the sign-off's own (KLU only) with the deck that `signoff sim` writes:

| corner | options | t_wake_ns | iterations | CPU s |
|---|---|---|---|---|
| tt | klu (sign-off step control) | 61.2493 | 29372 | 712 |
| tt | trtol 30, klu | 61.2622 | 18916 | 402 |
| tt | trtol 50, klu | 61.2712 | 15750 | 384 |
| ss | klu (sign-off step control) | 62.1151 | 29832 | 694 |
| ss | trtol 50, klu | 62.1626 | 16041 | 382 |

## Offset and write margin steps

The saoffset search ran its seven transients at a largest step of 2 ps, and the wmargin bench its
slow ramp at 5 ps and its write at 2 ps. Side by side on 20 samples (`signoff sim
signoff/sram16x16.toml saoffset|wmargin --samples 20`, extracted), 10 ps in the search gave the
same sigma at ss (5.256 mV) and 5.419 against 5.422 mV at tt, at 1.1 s a sample against 3.4 s, and
20 ps on the ramp with 5 ps in the write gave a write margin of 288.11 mV mean and 14.85 mV sigma
against 288.27 and 14.87 mV at sf, at 5.2 s a sample against 11.1 s. Both figures move by well
under 1 %, so both benches take the longer steps.

## Estimate of the whole CI run

This estimate was made before the clean-clone runs at the end of this note, with the wake bench
at trtol 30; those runs give the measured figure.

The sum below counts each run of `.ci/run` at the CPU time of one thread measured on this or the
previous revision (sections above), with the drawn column and the amplifier extracted.

| step | runs | CPU minutes |
|---|---|---|
| pip, make test, make layout | | about 1 |
| column configuration: drc, lvs, pex, column bench on the macro's blocks, layout fault | `signoff run signoff/column.toml` | 5.8 |
| checkerboard | 5 corners at about 21.5 | 108 |
| wake | 5 corners at about 6.7 | 34 |
| read | ss at -40 and 85 C | 7.0 |
| power | tt (schematic column) | 8.5 |
| readyield | ss, sf (extracted columns, about 3.5 each) | 7.0 |
| sleep | ff | 1.0 |
| write | 5 corners, and the footer fault at 5 | 1.6 |
| wmargin | 100 samples at sf, 20 ps and 5 ps steps (5.2 s a sample) | 8.7 |
| saoffset | 100 samples at tt, ss, sf, 10 ps steps (1.1 s a sample) | 5.5 |
| readstab | 100 samples at fs, 1.08 and 1.32 V | 1.3 |
| total | | about 189 |

This misses the budget of 160 CPU minutes, and the checkerboard is most of the gap. On a
machine of 2 cores the estimate is about 95 minutes of wall time if the runs share the cores
evenly, inside CI's limit of 120 minutes. The row cpu_budget stays on the pending list.

Two changes outside the benches would cut the checkerboard further. Every iteration evaluates
every PSP device, so the cost of a time point is set by the device count and the count of time
points by the self-timed steps of a cycle: at trtol 50 a write at ss holds about 120 accepted
points, about 90 of them in the first 5 ns. Fewer steps between the clock edge and the return of
precharge in control.sp would cut them. The other is voltage limiting in the transistor model.
The kit's PSP as compiled for OSDI limits no terminal voltage between iterations, which is what
ends the runs at trtol 50 and 100 and at reltol 1e-3. In the first cut's rig, reltol 1e-3 with a
largest step of 100 ps took about half the iterations of trtol 15 (doc/notes/timestep_too_small.md).

## Clean-clone run

`.ci/run` on a clean clone of commit 87facee, on a machine of 8 cores with `signoff run`'s own
parallel runs, took 23.8 minutes of wall time and 173.5 CPU minutes (10,362 s user and 46 s system,
from `/usr/bin/time`; the script's own `times` line prints the same). Counts are ngspice's, from
each run's log:

| bench | corner | time points | iterations | analysis s |
|---|---|---|---|---|
| checkerboard | tt | 13562 | 61579 | 1296.5 |
| checkerboard | ss | 13047 | 60452 | 1283.0 |
| checkerboard | ff | 14054 | 60913 | 1313.2 |
| checkerboard | sf | 12945 | 58368 | 1242.3 |
| checkerboard | fs | 14355 | 63291 | 1337.9 |
| wake, trtol 30 | tt | 4316 | 18668 | 387.3 |
| wake, trtol 30 | ss | 4128 | 17974 | 388.2 |
| wake, trtol 30 | ff | 4447 | 18567 | 388.6 |
| wake, trtol 30 | sf | 109 | 3406 | 63.6, stopped at 16.2 ns |
| wake, trtol 30 | fs | 4479 | 19163 | 411.2 |
| power | tt | 5340 | 20712 | 512.9 |
| read | ss -40 C | 1457 | 5703 | 147.3 |
| read | ss 85 C | 1370 | 5333 | 137.4 |
| readyield | ss | 974 | 3860 | 92.2 |
| readyield | sf | 987 | 3892 | 97.9 |
| sleep | ff | 408 | 814 | 21.9 |

The wake bench stopped at sf at trtol 30 (doc/notes/timestep_too_small.md) and is back at trtol
15, which takes 477 to 521 s of CPU a corner (`signoff sim`, this revision), about 15 CPU minutes
more over the five corners than the run above. The whole `.ci/run` on a clean clone of commit f1cee3d, with the wake bench at trtol 15, took
24.3 minutes of wall time on 8 cores and 180.5 CPU minutes (179.8 user and 0.7 system, from the
script's own `times` line), against the budget of 160: cpu_budget stays on the pending list with
the three attempts of doc/attempts/. Its wake runs took 468 to 511 s of analysis a corner. On a
machine of 2 cores that is about 90 minutes of wall time, inside CI's limit of 120 minutes.

## Sequencer

The two logic benches run once each, with no corner. seqtb (Icarus, RTL and model) takes under
1 s. seqflow took 52.9 s of CPU (40.4 s user and 12.5 s system, from `time` around `signoff sim
signoff/sram16x16.toml seqflow` on commit e700db9), of which the stock flow took 51.3 s, on one
core (NUM_CORES = 1).

## Model bench

The model bench (tools/model_bench.py) runs seven short ngspice decks and one Icarus read a corner,
and prints its own CPU time (cpu_s, its process and its children). Runs of `signoff sim
signoff/sram16x16.toml model --corner C` on commit d1a611d, two side by side:

| corner | cpu_s | control run, analysis s | transistor read, analysis s |
|---|---|---|---|
| tt | 42.2 | 20.3 | 14.9 |
| ss | 40.9 | 18.9 | 15.0 |
| ff | 41.7 | 19.7 | 15.0 |
| sf | 44.3 | 20.3 | 16.9 |
| fs | 42.4 | 20.0 | 15.3 |

That adds about 3.5 CPU minutes to `signoff run` at five corners. The planted replica load fault
reruns the readyield bench at ss and sf, about 3.2 CPU minutes at the readyield times above.

## Power bench step control

The power bench ran with the sign-off's own step control until this revision. Side by side at tt
(`signoff sim signoff/sram16x16.toml power --corner tt`, extracted columns), trtol 30 with KLU gave
idd_ua 138.649 against 138.673 in the clean-clone run of f1cee3d, with 12920 iterations and 2937
time points in 281.5 s of analysis against 20712 iterations, 5340 time points and 512.9 s. The
figure moves by 0.02 %, so the power bench takes the checkerboard's options (POWER_OPTIONS in
tools/macro_bench.py), which saves about 3.8 CPU minutes of the CI run.

## Trapezoidal integration

doc/attempts/cpu_budget-4.md: trapezoidal integration took a third fewer iterations on a rig, but
stopped the whole checkerboard at sf and at ss, so every bench keeps gear.

## Wake bench under the sequencer

The wake bench now takes SLEEP, ISO and CS from the wake-up sequencer in Icarus (d_cosim), through
kit buffers, and runs at trtol 30 with `xtrtol` set to match, since ngspice otherwise takes trtol
to 1 for a circuit with XSPICE devices (doc/notes/checkerboard_sequencer.md). Compiling the sequencer
takes well under a second. `signoff sim signoff/sram16x16.toml wake --corner C`, extracted columns,
one thread, two runs side by side:

| corner | trtol | t_wake_ns | time points | iterations | analysis s |
|---|---|---|---|---|---|
| tt | 15 | 61.337 | 5878 | 23686 | 459.5 |
| ss | 15 | 62.254 | 5584 | 22982 | 452.7 |
| ff | 15 | 60.899 | 5811 | 23003 | 462.2 |
| sf | 15 | 61.769 | 5706 | 23424 | 476.7 |
| fs | 15 | 61.127 | 5911 | 23711 | 470.7 |
| tt | 30 | 61.347 | 4380 | 18997 | 407.5 |
| ss | 30 | 62.273 | 4231 | 18432 | 401.3 |
| ff | 30 | 60.906 | 4527 | 18919 | 440.5 |
| sf | 30 | 61.788 | 4394 | 18820 | 375.7 |
| fs | 30 | 61.137 | 4552 | 19415 | 456.0 |

Every run read 256 bits. At trtol 15 the bench under the sequencer took 453 to 477 s a corner,
against 468 to 511 s of the PWL-driven bench in the clean-clone run of commit f1cee3d, so the
co-simulation adds no CPU time. trtol 30 takes 18 to 20 % fewer iterations at every corner and
moves the wake time by 0.03 % or less. The sf runs at trtol 15 and 30 ran side by side and took
476.7 and 375.7 s. The other runs shared the machine with other work, which moved the time of one
iteration from 19.4 to 23.5 ms, so their seconds compare less well than their iterations. Over the
five corners trtol 30 saves about 4,400 iterations a corner, near 95 s at 21 ms an iteration, or
about 8 CPU minutes in a whole run.

## Clean-clone run with the model and the sequencer

`.ci/run` on a clean clone of commit c680abe, on a machine of 8 cores with `signoff run`'s own
parallel runs, took 27.6 minutes of wall time and 198.8 CPU minutes (197.7 user and 1.1 system,
from the script's own `times` line; `/usr/bin/time` gives 11,863 s and 64 s). Both configurations
ran every check, and the three planted faults of sram16x16 and the layout fault of the column were
caught. Analysis seconds from each run's log, and the model bench's own cpu_s:

| bench | runs | CPU s | note |
|---|---|---|---|
| checkerboard | 5 | 7056 | 1342 to 1471 s a corner, the same 58,368 to 63,291 iterations as the run of f1cee3d at 23 ms an iteration against 21 |
| wake, trtol 30 under the sequencer | 5 | 2196 | 405 to 468 s a corner |
| read | 2 | 291 | |
| model | 5 | 267 | 50 to 59 s a corner |
| power, trtol 30 | 1 | 268 | |
| column (column configuration) | 5 | 228 | |
| readyield | 2 | 215 | |
| sleep | 1 | 23 | |
| everything else | | about 1380 | wmargin, saoffset, readstab, write, seqtb, seqflow, the fault reruns, tests, layout, DRC, LVS and extraction |

The checkerboard is 59 % of the run. Its iteration count is that of the earlier runs, and the
time of an iteration grew with the load of the machine, which ran eight simulations side by side
for most of the run. The whole run misses the budget of 160 CPU minutes, and the 180 planned with
the model bench and the sequencer's flow, and cpu_budget stays on the pending list with the four
attempts of doc/attempts/.

## Clean-clone run with the wake-up in the checkerboard

`.ci/run` on a clean clone of commit e271f66, on a machine of 8 cores with `signoff run`'s own
parallel runs, took 46.5 minutes of wall time and 275.3 CPU minutes (273.8 user and 1.6 system,
from the script's own `times` line; `/usr/bin/time` gives 16,425 s and 95 s). Both configurations
ran every check; sram16x16 ended SIGNOFF PASS with its four planted faults caught. The wake bench
is gone: the power-down and wake-up are the tail of the checkerboard (810 ns under the sequencer).
Analysis seconds and iterations from each run's log, and the model bench's own cpu_s:

| bench | runs | iterations | CPU s | note |
|---|---|---|---|---|
| checkerboard with the wake-up | 5 | 67,045 to 70,670 a corner, 344,367 in all | 11,170 | 2,158 to 2,283 s a corner, 32.2 to 32.7 ms an iteration |
| model | 5 | | 424 | cpu_s 70 to 90 a corner |
| model fault (model_read_access at five corners on a patched copy) | 5 | | 480 | cpu_s |
| column (column configuration) | 5 | | 469 | |
| power, trtol 30 | 1 | 13,843 | 428 | 30.9 ms an iteration |
| saoffset | 300 samples | | 410 | |
| replica load fault (read at ss, both temperatures, patched copy) | 2 | | 372 | |
| read | 2 | | 333 | |
| readyield | 2 | | 284 | |
| sleep | 1 | | 25 | |

Against the run of commit c680abe the checkerboard and the wake bench together took 77,200 to
82,700 iterations a corner, and the checkerboard with the wake-up at its tail takes 67,000 to
70,700, 14 % fewer. The CPU time still grew, from 198.8 to 275.3 minutes, because an iteration
took 32 ms in this run against 23 ms in that one, and the power bench 30.9 ms against 20.8 ms for
the same kind of work. The make starts runs of the same netlists, eight side by side on the same
machine two hours earlier, took 24.5 to 29.3 ms an iteration (doc/notes/bench_start.md). The
machine is a virtual one whose speed an iteration varies by half between runs, so CPU seconds here
compare less well than iterations. Scaled by 23 against 32 ms (an estimate, not a run), the checkerboard
would take about 132 of its 186 minutes and the whole run about 195 CPU minutes: near the limit of
200 and over the aim of 160. The model
bench and its planted fault, 15 minutes together, are the next largest item after the
checkerboard. cpu_budget stays on the pending list with the four attempts of doc/attempts/.

A second clean-clone `.ci/run`, of commit 74f085e (documentation only since e271f66), took 41.6
minutes of wall time and 250.4 CPU minutes (249.0 user and 1.5 system from the script's own
`times` line; `/usr/bin/time` gives 14,939 s and 88 s), with the same table of rows, SIGNOFF PASS
on sram16x16 and SIGNOFF OPEN on the column. Its checkerboard runs took the same iterations as
those of e271f66 in 1,982 to 2,087 s, 29.3 to 29.6 ms an iteration against 32.2 to 32.7: the same
work took 9 % less CPU time on the same machine an hour later.

## Clean-clone run with the held read yield offset

`.ci/run` on a clean clone of commit beef5ee, with nothing else on the machine, took 39.3 minutes of
wall time and 232.0 CPU minutes (231.1 user and 0.9 system, from the script's own `times` line).
Both configurations ran every check, sram16x16 ended SIGNOFF PASS with its four planted faults
caught, and the column SIGNOFF OPEN. Against the run of 5c0bdb2 the read yield bench holds its
offset through the decision and the model bench bisects the cell's flip time with eight short write
runs a corner. Figures from each run's log, and the model bench's own cpu_s:

| bench | runs | time points | iterations | CPU s | ms an iteration |
|---|---|---|---|---|---|
| checkerboard with the wake-up | 5 | 15,113 to 16,310 a corner | 67,045 to 70,670 a corner, 344,367 in all | 9,340 (1,828 to 1,910 a corner) | 27.0 to 27.3 |
| model | 5 | | | 469 (cpu_s 83 to 102 a corner) | |
| power, trtol 30 | 1 | 3,240 | 13,843 | 399 | 28.8 |
| saoffset | 300 samples | 698,391 | 1,703,838 | 305 | |
| read | 2 | 2,978 | 11,329 | 292 | 25.8 |
| readyield | 2 | 2,173 | 8,266 | 214 | 25.9 |
| sleep | 1 | 408 | 814 | 25 | |

The checkerboard took exactly the iterations of the runs of e271f66 and 5c0bdb2, so its 155.7 CPU
minutes against about 128 in the run of 5c0bdb2 are the machine's, 27.1 against 22.3 ms an
iteration with no other load. The readyield bench, now with the held offset, took 4,130 and 4,136
iterations at ss and sf. Scaled to 22.3 ms an iteration (an estimate, not a run) the whole run would be about 191 CPU
minutes. cpu_budget stays on the pending list with this run's 232.0 CPU minutes.

## Retention rail

The run of b81ac43 adds the retention rail's benches and the column's three-column cell. Its
checkerboard, with retention in place of light sleep at the tail, took 65,611 to 69,849 iterations a
corner, against 67,045 to 70,670 before, so the rail costs the checkerboard nothing measurable. The
new runs, from the run's logs and from runs by `signoff sim` on the working tree of 2026-12-25 with
other simulations beside them:

| bench | runs in `signoff run` | cost |
|---|---|---|
| sleep, standby, light sleep and retention from operating points, VDDP settled by a secant search | 5 corners | 117 to 201 s a corner (7 to 21 operating points and three 2 ns transients) |
| holdmargin, one column's operating point and a butterfly | 100 samples at 5 corners | about 1.1 s a sample, 9 to 10 minutes in all |
| readyield at ss 85 C (read_yield_hot) | 1 | 96 s of analysis |
| column at ss, -40 and 85 C (footer_drop) | 2, and 2 more for the planted fault | 76 to 82 s of analysis each |
| header (header_off_current, header_wake_ramp) | 5 corners | under 10 s each |
| DRC and LVS of three abutted columns | 1 | a few seconds |

cpu_budget stays on the pending list with this run's figure.

## Input registers on gates and inputs high in power-down

The sleep bench takes light sleep and retention a second time with WE, A and D high, each from one
more operating point and a 2 ns transient, and its VDDP searches now take their second start point
first, with retention's starting where light sleep settled (doc/notes/retention.md). Operating
points of the searches, transients and CPU seconds of the bench before (commit f3327fe's bench) and
after (commit 4ce36e4's), both decks run by hand with ngspice at each corner on the registers of
commit 123e977, all ten side by side with five other simulations on the machine, so the seconds
compare with each other and not with the runs above:

| corner | search operating points, before / after | transients, before / after | CPU s, before / after |
|---|---|---|---|
| tt | 18 / 12 | 3 / 5 | 173 / 139 |
| ss | 4 / 2 | 3 / 5 | 119 / 137 |
| ff | 14 / 10 | 3 / 5 | 111 / 115 |
| sf | 7 / 4 | 3 / 5 | 145 / 136 |
| fs | 14 / 9 | 3 / 5 | 124 / 111 |
| all five | 57 / 37 | 15 / 25 | 673 / 638 |

The shorter searches pay for the two new modes. `.ci/run` on a clean clone of commit ff1411f took
43.0 minutes of wall time on 8 cores and 261.1 CPU minutes (259.3 user and 1.8 system, from the
script's own `times` line), with one other simulation (the power bench at ff) on the machine in its
last 8 minutes, after the checkerboards had ended. Both configurations ran every check, sram16x16
ended SIGNOFF PASS with its five planted faults caught, and the column SIGNOFF OPEN. Figures from
each run's log:

| bench | runs | time points | iterations | analysis s | ms an iteration |
|---|---|---|---|---|---|
| checkerboard with the wake-up | 5 | 14,419 to 16,202 a corner | 64,944 to 70,062 a corner, 336,705 in all | 9,301 (1,764 to 1,929 a corner) | 27.2 to 28.2 |
| power | 1 | 3,140 | 13,442 | 338 | 25.2 |
| read | 2 | 3,010 | 11,509 | 292 | 25.3 |
| readyield | 3 | 3,202 | 12,129 | 320 | 26.4 |
| model | 5 | | | 505 (cpu_s 95 to 105 a corner) | |

The checkerboard took 64,944 to 70,062 iterations a corner against 65,611 to 69,849 in the run of
b81ac43, so the new registers cost it nothing measurable, and an iteration took 27.2 to 28.2 ms
against 25.9 ms there. Scaled to 25.9 ms an iteration (an estimate,
not a run) the whole run would be about 245 CPU minutes, against 243.3 for b81ac43. cpu_budget stays
on the pending list.
