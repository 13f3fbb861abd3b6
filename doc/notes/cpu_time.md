# CPU time of the benches

The plan's budget is 15 CPU minutes a corner for the checkerboard and 200 CPU minutes, 25 minutes
on 8 cores, for the whole of CI. Times below are CPU seconds of one ngspice thread at tt, from
`signoff sim signoff/sram16x16.toml BENCH --corner tt`, on a machine of 8 cores that ran up to
nine such runs side by side, so they are upper figures.

| bench | circuit | CPU at tt | runs in `signoff run` |
|---|---|---|---|
| checkerboard | macro, 64 cycles, 660 ns | 36.4 min (tt), 36.7 (ss), 38.3 (sf), 36.8 (fs), 32.0 (ff) | 5 corners |
| wake | macro, 530 ns | 19.1 min (tt), 18.9 (ss), 15.4 (sf), 13.9 (ff), 14.0 (fs) | 5 corners |
| power | macro, 270 ns | 9.4 min | tt |
| read | macro, 90 ns | about 3.5 min | ss at -40 and 85 C |
| sleep | macro, operating point and 40 ns | about 2 min | ff |
| control | control block and decoder, 90 ns | 84 s | 5 corners |
| decoder | row decoder, 100 ns | 23 s | 5 corners |
| column | one column, read and write | 12 s | 5 corners |
| wmargin | bitcell with write driver and boost | 11.5 s a sample | 100 samples at sf |
| write | column, boosted writes | 6 s | 5 corners, and the planted fault at 5 |
| saoffset | sense amplifier, offset search | 1.8 s a sample | 100 samples at tt, ss, sf |
| readstab | one bitcell, dc butterfly | 0.4 s a sample | 100 samples at fs, 1.08 and 1.32 V |
| header, latch | one block each | under 10 s | 5 corners |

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

reltol 1e-3 failed: the full checkerboard stopped with 'Timestep too small ... trouble with node
"sleep"' at tt (141.8 ns), ss (3.6 ns), sf (274.1 ns) and fs (61.6 ns), and the wake bench at tt
(71.8 ns); the same deck cut to 30 ns ran through at ss, since the first step is taken from the
stop time. The failure moves with the first step, so it was not traced to one device; reltol
1e-4 is kept, the sign-off's setting against 'timestep too small' with this kit's MOS models.

ngspice takes a largest step of tstop/50 unless told, 13 ns for the checkerboard, longer than a
cycle; the macro benches set it to 500 ps (tools/macro_bench.py, tran_line).

The checkerboard keeps reltol 1e-4 and takes trtol 15 (`.options trtol=15` in its deck): the
whole bench then took 32 to 38 minutes a corner against 51 minutes at tt with ngspice's step
control and largest step, and gave 512 bits at every corner, as that run did at tt.
The macro's wake, read and power benches keep ngspice's step control.

Against the plan: the checkerboard takes 32 to 38 CPU minutes a corner, not 15, and the whole of
`signoff run` about 330 CPU minutes by the sum of the times above, not 200 (about 180 of them the
five checkerboards). Both stay on the pending list (cpu_budget). The next step is the time points
of a cycle: in the reltol 1e-3 trial, 83 of the 110 time points of a 10 ns cycle fell in its
first half, where the self-timed pulses follow each other.
