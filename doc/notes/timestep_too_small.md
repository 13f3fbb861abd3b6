# Checkerboard stopped with 'timestep too small'

With `.options reltol=1e-3 trtol=15` in its deck, the checkerboard stopped with 'Timestep too
small ... trouble with node "sleep"' at tt (141.8 ns), ss (3.6 ns), sf (274.1 ns) and fs
(61.6 ns) in the first cut, and the wake bench with the same options at tt (71.8 ns). On this
revision the checkerboard cut to 30 ns at ss stopped the same way at 26.08 ns, and the full
checkerboard at ss with reltol 1e-3 and a largest step of 100 ps at 241.8 ns (schematic).

## Cause

The node in the message is not the one that failed. ngspice names the first node of its node list
that fails the convergence test, and SLEEP is the first node of the deck that is not held by a
source. Three runs of the 30 ns ss deck with the same numbers (stop at 26.08 ns, 4746 iterations,
156 accepted points) named three different nodes:

| change to the deck | node named |
|---|---|
| none | sleep |
| SLEEP's source and resistor moved below the macro | iso |
| zero-current sources on all 1393 internal nodes ahead of everything, in name order | ql0 |
| the same, in reverse name order | xsram.xlatch9.qp |

The stop is a Newton iteration that ran away. The last time point took 1313 iterations, which is
13 attempts of 100 iterations while the step was cut by 8 each time, from about 0.2 ns to
6.25e-22 s. After such a stop (a 17-cycle checkerboard at tt, reltol 1e-3, trtol 15, chgtol
1e-12), `show all : vds vgs vsb` gave NaN for 8671 of the 10532 terminal voltages. A wrapper
around the kit's PSP library that checked every model evaluation found the first non-finite
result in the inverter xe9 of the control block's write-end chain, evaluated at -4.6e7 V on its
drain and 3.0e6 V on its gate, in the first attempt at the step after 20.554 ns. The step before
it was 256 ps long and about 30 control nets switched rail to rail within it.

The mechanism is then as follows. In a chain of minimum inverters (e1 to e10, c1 to c12, gd1 to
gd4 in control.sp) a long step finds several stages in their transition at once, and Newton's
linearised step grows by the gain of each stage along the chain. PSP as compiled for OSDI does
not limit its terminal voltages from one iteration to the next, as ngspice's own MOS models do, so
the iterate reaches megavolts and the model returns NaN. ngspice starts each retry of the step
from the last iterate, so every retry starts from NaN and the step falls to its floor.

Iterates more than 3 V from ground (the rails are 1.08 to 1.32 V) were counted as near misses,
once for each attempted time point, with the same wrapper. The deck is the checkerboard cut to
17 cycles (4 writes and 4 reads of words 0, 1, 14 and 15, then the same with the inverse), 128
bits, run outside signoff with the kit's models (schematic). CPU is one thread, two runs side by
side on 8 cores.

| corner | options in the deck (sign-off: gear, reltol 1e-4) | largest step | bits | time points | iterations | CPU s | near misses |
|---|---|---|---|---|---|---|---|
| ss | trtol 15, klu | 500 ps | 128 | 5070 | 22052 | 490 | 0 |
| ss | trtol 30, klu | 500 ps | 128 | 3560 | 16901 | 380 | 1 |
| ss | trtol 50, klu | 500 ps | 128 | 2644 | 14079 | 316 | 48 |
| ss | reltol 2e-4, trtol 30, klu | 500 ps | 128 | 2423 | 13361 | 298 | 80 |
| ss | reltol 3e-4, trtol 15, klu | 500 ps | stopped at 3.48 ns | | | | 1, then NaN |
| ss | reltol 1e-3, trtol 15, klu | 100 ps | 128 | 2235 | 11271 | 256 | 61 |
| ss | trap, trtol 15, klu | 500 ps | 88 | 3258 | 15664 | 325 | 5 |
| tt | klu | 500 ps | 128 | 7267 | 28869 | 728 | 0 |
| tt | trtol 15, klu | 500 ps | 128 | 5195 | 21943 | 573 | 0 |
| tt | trtol 30, klu | 500 ps | 128 | 3615 | 16676 | 351 | 14 |

Most near misses were in the chains above, the flip-flops' transfer gates (xt2p, xt3p) and the
kit inverters on Q. At reltol 1e-3 the largest step did not save the run: with 500 ps the deck
stopped at ss (21.19 ns), with 200 ps at tt (41.7 ns) and ss (101.2 ns), and with 100 ps it ran
through at both, but the whole checkerboard with 100 ps still stopped at ss at 241.8 ns.

What was ruled out: SLEEP's 1 kohm source (SLEEP at 1 ohm ran the 30 ns deck through, but so did
ISO at 1 ohm with SLEEP at 1 kohm, vntol 1e-3 and KLU alone, since each of them changes the step
history), the header's gate drive, the induced-gate-noise node of PSP (swign 0 gave the identical
stop), the linear solver (stops with Sparse and with KLU) and vntol 1e-5 (identical stop).

## Fix

The benches that judge bits only (checkerboard and wake) keep the sign-off's reltol 1e-4 and take
trtol 15 with the KLU solver, the loosest setting of the table with no near miss at tt or ss.
SLEEP keeps its 1 kohm source. A looser setting is not used, because each of them gave near
misses at tt or ss within 17 cycles, and a CI run simulates over 400 macro cycles. Looser step
control also misjudges the self-timed pulses: with reltol 1e-3 and trtol 30 the nine-inverter QLE
delay was computed in two steps, QLE peaked at 26 mV and no read reached Q. That run read 80 of
128 bits at tt and one at reltol 2e-3 read 64, so the bit count catches it.

Fewer and stronger stages in the control block's delay chains would remove most of the exposure
and most of the time points of a cycle. That is a change to control.sp and is left to its
redesign.

## On the redesigned periphery

With one gate library and the four-stage long-channel delay line, the runaway is still met once
the steps grow: the 17-cycle rig at ss with reltol 1e-3 and trtol 15 stopped at 115.4 ns, the
whole checkerboard at sf with trtol 50 (reltol 1e-4) at 155.6 ns and the whole checkerboard at tt
with trtol 100 at 125.4 ns, each with 'Timestep too small ... trouble with node "sleep"' (extracted
columns, doc/attempts/cpu_budget-1.md to cpu_budget-3.md). The rig at ss had passed at trtol 50
and 100, so a rig does not clear a setting. Fix: the checkerboard and the wake bench take trtol 30
at the sign-off's reltol, which ran the whole checkerboard at tt and sf.

The clean-clone `.ci/run` of commit 87facee then read 512 bits at all five corners at trtol 30,
but its wake bench stopped at sf at 16.2 ns, 6 ns into the header's turn-on, with the same
message. The wake bench had passed at sf at trtol 30 before the replica line's capacitor was
sized again, so the margin of trtol 30 is small there. Fix: the wake bench is back at trtol 15,
which read 256 bits at all five corners on this revision (`signoff sim signoff/sram16x16.toml wake
--corner C`: t_wake 61.34 ns tt, 62.25 ss, 60.90 ff, 61.77 sf, 61.13 fs, 477 to 521 s of CPU
each). The same bench at trtol 30 with a largest step of 100 ps instead of 500 ps also passed at
sf and ss, in about the same time, and was not kept.

Under the wake-up sequencer the wake bench runs at trtol 30 again. SLEEP and ISO now come from kit
buffers on VDD and the header is on from the start of the run, and the bench ran all five corners
at trtol 30 with 256 bits and the wake time within 0.03 % of trtol 15
(doc/notes/checkerboard_sequencer.md). The margin of trtol 30 is not known, so a change to the
periphery that moves the step history can bring the stop back.
