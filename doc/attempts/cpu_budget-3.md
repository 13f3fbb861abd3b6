# CPU budget, attempt 3: trtol 100, then the setting kept

## trtol 100

The rig of attempt 1 (checkerboard cut to 17 cycles, 128 bits, commit 2f7d0c7) at ss with
`.options trtol=100 klu` read 128 bits with 1849 time points (1474 accepted) and 10865
iterations in 267 s, 18 % fewer iterations than at trtol 50. A cycle then holds 82 to 90 accepted
points. The whole checkerboard at tt (`signoff sim`, commit 9107dd5 with trtol 100) stopped at
125.4 ns with 'Timestep too small ... trouble with node "sleep"' after 1498 time points and 18624
iterations (411 s), the Newton runaway of doc/notes/timestep_too_small.md.

## The setting kept

trtol 30 with the sign-off's reltol 1e-4 and KLU is kept for the checkerboard and the wake bench
(tools/macro_bench.py). On the rig it took 21 % fewer iterations than trtol 15 at tt (attempt 1),
and the whole checkerboard read every bit at tt and at sf, the corner where trtol 50 stopped
(`signoff sim`, one thread, one other simulation beside it):

| corner | bits | time points | iterations | CPU s |
|---|---|---|---|---|
| tt | 512 | 13787 | 61967 | 1320 |
| sf | 512 | 13189 | 59267 | 1260 |

That is 21 to 22 minutes a corner against about 31 with trtol 15, and against the aim of about
10. The best figure of the three attempts for the whole `.ci/run` is the estimate in
doc/notes/cpu_time.md, about 203 CPU minutes against the budget of 160.

The wake bench with the same options read 256 bits at tt and sf in 402 and 411 s (18916 and
18394 iterations), with t_wake 61.262 and 61.675 ns. At tt that is 0.021 % from the 61.2493 ns of
the sign-off's step control.
