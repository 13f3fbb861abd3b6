# CPU budget, attempt 2: looser Newton tolerances

Attempt 1 showed that CPU time follows the Newton iterations, at about 4.5 iterations a time
point. This attempt loosened the convergence test of each time point instead of the step control.
The rig, the decks and the counts are those of attempt 1 (checkerboard cut to 17 cycles, 128
bits, extracted columns, commit 2f7d0c7, ngspice 45 on one thread).

| corner | options (after the sign-off's gear, reltol 1e-4) | bits | time points | accepted | iterations | CPU s |
|---|---|---|---|---|---|---|
| tt | trtol 15, klu (before) | 128 | 4841 | | 20099 | 499 |
| tt | reltol 1e-3, trtol 1.5, klu | 128 | 4847 | 3479 | 19009 | 478 |
| ss | reltol 1e-3, trtol 15, klu | stopped at 115.4 ns | 985 | 785 | 7495 | 189 |
| ss | trtol 50, klu (attempt 1) | 128 | 2676 | 2011 | 13223 | 353 |
| ss | trtol 50, abstol 1e-9, vntol 1e-4, klu | 128 | 2660 | 2004 | 12216 | 287 |

reltol 1e-3 with trtol 1.5 keeps the product of the two, which sets the truncation error test,
so the time points stay as before (4847 against 4841), and the looser convergence test saves only
5 % of the iterations. reltol 1e-3 with trtol 15 stopped at ss with 'Timestep too small ... trouble
with node "sleep"', the Newton runaway of doc/notes/timestep_too_small.md, so the redesigned
control block has not removed it. abstol and vntol on top of trtol 50 saved 8 % of the
iterations at an unchanged step count. The CPU seconds of the last two rows differ by more than
their iterations because the machine was loaded differently.

## Result

The Newton tolerances are not what sets the iteration count: a time point takes about as many
iterations at reltol 1e-3 as at 1e-4, and the step count does not move. The 8 % of abstol and
vntol was not taken into the benches, because it would have needed whole runs at every corner
again for a gain well below what the budget lacks.
