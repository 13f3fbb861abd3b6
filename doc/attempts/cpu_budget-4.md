# CPU budget, attempt 4: trapezoidal integration

Attempts 1 to 3 showed that the Newton iterations, not the convergence test, set the CPU time,
and that about a quarter of the time points are rejected. This attempt changed the integration
method and the iteration limit of a time point.

## Rig

The rig is the checkerboard deck that `signoff sim` wrote for the clean-clone run of commit
f1cee3d (extracted columns, schematic periphery), cut to its first 100 ns (ISO reset, one idle
cycle and eight writes) and run by ngspice 45 on one thread outside signoff, with `rusage all`.

| corner | options (after gear, reltol 1e-4) | time points | accepted | rejected | iterations | analysis s |
|---|---|---|---|---|---|---|
| tt | trtol 30, klu (as in CI) | 2003 | 1460 | 543 | 9058 | 176.6 |
| tt | trtol 30, klu, itl4 30 | 2003 | 1460 | 543 | 9058 | 173.9 |
| tt | trtol 30, klu, maxord 3 | 2003 | 1460 | 543 | 9058 | 179.0 |
| tt | trtol 30, klu, method trap | 1264 | 999 | 265 | 6172 | 118.5 |

itl4 and maxord change nothing, so no time point runs out of iterations, and the rejected points
are rejected by the truncation-error test. Trapezoidal integration takes 32 % fewer iterations.

## Whole benches with trapezoidal integration

`signoff sim signoff/sram16x16.toml checkerboard --corner C`, one thread, trtol 30 and KLU.

| corner | options | result | CPU s |
|---|---|---|---|
| sf | method trap | stopped at 95.47 ns, 'Timestep too small ... trouble with node "sleep"' | 155 |
| tt | method trap | ran to the end; bits_ok 504 | 875 |
| ss | method trap, rshunt 1e12 | stopped at 35.73 ns, the same message | 79 |

The sf stop repeats on the rig cut to 110 ns. With rshunt 1e12 (1 Tohm from every node to ground)
the sf rig passed its stop, but the whole bench at ss stopped earlier still, so rshunt does not
remove the runaway. The runs at sf, ff and fs with rshunt were ended once ss had stopped.

The eight bits missing at tt are the 0 bits of the last read, where Q sat at -93 nV. The bench's
check counts a 0 only at 0 V or above, because -1 marks a value that was not found, so a
trapezoidal undershoot of 93 nV reads as a wrong bit. The read itself was right.

## Result

Trapezoidal integration would cut the checkerboard by about a third, but it stops at two of the
three corners tried, so the benches keep gear. The check's lower bound of 0 V would also have to
change before a method with undershoot could be used.

## Inputs moved into the cycle's own activity

A further rig run at tt moved the clock's fall and the input changes from 5 ns to 1.5 ns after the
edge, inside the self-timed pulses of the cycle, so that their time points would fall among points
that the cycle takes anyway. It took 1890 time points and 8521 iterations against 2003 and 9058,
6 % fewer, which was not worth a change to the stimulus, and was not taken.

The best figure after the four attempts is the clean-clone run of commit c680abe: 198.8 CPU
minutes against 160 (doc/notes/cpu_time.md).
