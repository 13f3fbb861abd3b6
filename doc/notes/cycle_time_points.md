# Time points of a macro cycle

Most of the CPU time of a macro bench goes into the self-timed first part of each cycle, so the
new control block was timed cycle by cycle. The energy bench's netlist (the macro with a supply
branch a block) was run to 110 ns at tt with ngspice breakpoints every 10 ns, and `rusage` read
the accepted time points and Newton iterations at each. The write is the cycle from 70 ns and the
read the one from 90 ns, each split at the falling clock edge.

| cycle | part | time points before | iterations before | time points after | iterations after |
|---|---|---|---|---|---|
| write | first half, self-timed | 398 | 1608 | 384 | 1523 |
| write | second half | 62 | 224 | 69 | 262 |
| read | first half, self-timed | 404 | 1629 | 320 | 1257 |
| read | second half | 61 | 222 | 59 | 220 |
| run to 110 ns | | 2213 | 8796 | 1963 | 7720 |

Schematic, sign-off options (method=gear, reltol=1e-4), ngspice's own step control. Before is the
first cut with the halved sense amplifier (commit 84a17ae), after is commit 9bffae3. A read takes
20 % fewer iterations, a write 4 % fewer: the write still has its boost and the cell's flip to
follow, and the read's four delay stages are now long-channel inverters whose slow edges ngspice
follows with small steps.

Times of one run of each bench on this revision, one ngspice thread, with one other simulation
beside it on the machine:

| bench | circuit | time of one run | before |
|---|---|---|---|
| checkerboard | macro, 64 cycles | 34.0 min (tt) | 36.4 min (tt) |
| power | macro, 270 ns | 8.5 min (tt) | 9.4 min |
| energy | macro with a branch a block, 270 ns | 8.6 min (tt) | 11.5 min |
| read | macro, 90 ns | 2.2 min a temperature | 3.6 min |
| readyield | macro, 40 ns | 1.7 min | new |
| control | control block, decoder, one column and its latch, 90 ns | 65 s (tt), 87 s (ss) | 84 s, without the column |
| decoder | row decoder, 100 ns | 21 s (tt), 17 s (ss) | 23 s |
| wmargin | bitcell with write driver and boost | 12.1 s a sample, 100 samples at sf in 20.2 min | 11.5 s |
| saoffset | sense amplifier, offset search | 1.8 s a sample, 100 samples in 3 min | 1.8 s |
