# CPU budget, attempt 1: looser step control at the sign-off's reltol

The checkerboard and the wake bench judge bits (the wake bench also prints t_wake_ns, see below),
so their step control may be looser than the sign-off's. Both keep the sign-off's `method=gear
reltol=1e-4` and the KLU solver, and the truncation error factor trtol was raised from 15 to 30
and 50 (ngspice's own is 7).

## Short rig

The rig is the checkerboard cut to 17 cycles: ISO reset, then writes and reads of words 0, 1, 14
and 15, then the same with the inverse, 128 bits. Each deck is the header and netlist that
`signoff sim signoff/sram16x16.toml checkerboard` writes on commit 2f7d0c7 (extracted columns,
schematic periphery) with the rig's stimulus, run by ngspice 45 on one thread outside signoff.
Time points are ngspice's transient time points, accepted and rejected together, and CPU is the
user time of the process with one to three other simulations on the machine.

| corner | options (sign-off: gear, reltol 1e-4) | bits | time points | accepted | iterations | CPU s |
|---|---|---|---|---|---|---|
| tt | trtol 15, klu (before) | 128 | 4841 | | 20099 | 499 |
| ss | trtol 15, klu (before) | 128 | 4616 | | 19515 | 472 |
| tt | trtol 30, klu | 128 | 3543 | 2616 | 15882 | 385 |
| ss | trtol 50, klu | 128 | 2676 | 2011 | 13223 | 353 |

About 92 % of the CPU time is matrix load, which is the PSP evaluation of the macro's devices
(trtol 30 at tt: 347 of 379 s, with 16 s of factoring for 12,230 equations). CPU time therefore
follows the iteration count, at 24 to 27 ms an iteration depending on the load of the machine.
At trtol 50 a write cycle at ss holds 126 accepted points and a read 111, spread over the whole
cycle: about 90 in the first 5 ns, where the self-timed pulses follow each other, and about 30 in
the second half, where the clock falls and the inputs change.

## Whole benches at trtol 50

`signoff sim signoff/sram16x16.toml checkerboard --corner C` on commit 9107dd5, one thread, one
other simulation beside it.

| bench | corner | result | time points | iterations | CPU s |
|---|---|---|---|---|---|
| checkerboard | ss | 512 bits | 10420 | 51505 | 1201 |
| checkerboard | tt | 512 bits | 10918 | 51822 | 1224 |
| checkerboard | sf | stopped at 155.6 ns, 'Timestep too small ... trouble with node "sleep"' | 2472 | 27012 | 632 |
| wake | ss | 256 bits, t_wake 62.163 ns | 3518 | 16041 | 382 |

The wake bench was also run side by side at the sign-off's step control (KLU only) and at trtol
50, with the deck that `signoff sim` writes:

| corner | options | bits | t_wake_ns | time points | iterations | CPU s |
|---|---|---|---|---|---|---|
| tt | klu (sign-off step control) | 256 | 61.2493 | 7651 | 29372 | 712 |
| tt | trtol 50, klu | 256 | 61.2712 | 3537 | 15750 | 384 |
| ss | klu (sign-off step control) | 256 | 62.1151 | 7681 | 29832 | 694 |
| ss | trtol 50, klu | 256 | 62.1626 | 3518 | 16041 | 382 |

t_wake moves by 0.036 % at tt and 0.076 % at ss, under the 1 % that allows a looser tolerance for
a timing figure.

## Result

trtol 50 takes about a third off the iterations of the checkerboard (20 minutes at tt and ss
against about 31 before) and halves the wake bench, but the checkerboard at sf stopped on the
Newton runaway of doc/notes/timestep_too_small.md. trtol 50 is therefore not used, and the rig
passing at ss did not predict the stop at sf.
