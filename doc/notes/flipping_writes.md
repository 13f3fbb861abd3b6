# Supply current with flipping writes

The power bench runs the macro at 50 MHz with reads and writes in turn. It writes words 3, 12 and
11 in that order, and each read is of the word just written. Every write puts the inverse of its
word's contents into it. The array starts from the checkerboard, in which word 12 holds the
inverse of words 3 and 11, so every write also turns every data line and every read turns every
output. The supply current is averaged from the third write's clock edge (110 ns) to the end of the
run (270 ns), four writes and four reads.

The deck checks the flips itself. For each write in the window it reads every written cell's Q at
the write's clock edge and 0.5 ns before the next edge, and counts the cells that went from one
rail to the other into flips_ok (64 in all). It prints idd_ua only when all 64 flipped, so a bench
whose writes stop flipping fails the supply_current row rather than passing it on easier writes.
The generator refuses a stimulus in which a write in the window leaves any bit of its word as it
was.

## Results

| stimulus | cells flipped in the window | supply current | run |
|---|---|---|---|
| words 3 and 11 in turn, each write of data that the word already held | 0 of 64 | 138.6 uA | power bench, CI of commit c680abe |
| words 3 and 11 in turn, each write flipping its word | 64 of 64 | 135.71 uA | power bench, generator of commit 92abaca with the two words 3 and 11 |
| words 3, 12 and 11 in turn, each write flipping its word and turning every data line | 64 of 64 | 142.33 uA | power bench, commit 92abaca |
| the same, with the read sense gate (commit 3ac8c43) | 64 of 64 | 151.228 uA, over the limit | power bench, clean-clone CI run of commit 3ac8c43 |
| the same, with the sense gates at half size (doc/notes/sense_timing_current.md) | 64 of 64 | 146.13 uA | power bench, clean-clone CI run of commit e271f66 |

Every run is at tt with extracted columns and the schematic control, row decoder, output latches
and header (`signoff sim signoff/sram16x16.toml power --corner tt`). The limit of 150 uA is met,
and the plan's budget of 100 uA is not reached.

The flips themselves cost little: the array draws 0.08 pJ in a write of 16 flipping cells. What
moved the current is the data path. With two words in turn, a write that flips its word has the
same data as the write before it, so the data registers and the 16 DW lines stay still in every
other write. That saved more than the flips cost, and the two-word run drew 3 uA less than the old
bench. With three words, each write flips its word and turns every data line, and each read turns
every output latch.

## Where the energy goes

The energy bench runs the power bench's stimulus on a copy of the macro in which every block is fed
through a bench ammeter of its own. The columns are the column cell itself, so signoff runs the
drawn column's extracted netlist in them, and their VDD (the array) and VDDP (precharge, write
driver and amplifier) are metered apart. The control block, the row decoder, the output latches
and the header are schematics. A block's energy is the charge of its branches times VDD, since
VDDP takes its charge from VDD through the header. The write and the read are the last write and
read of the run, 20 ns each. Between cycles is the average current from 6 ns to 9.5 ns after the
read's clock edge.

| block | read (pJ) | write (pJ) | between cycles (uA) |
|---|---|---|---|
| control | 1.413 | 1.772 | 0.084 |
| column periphery (precharge, write driver, amplifier) | 1.111 | 1.746 | 0.504 |
| row decoder | 0.175 | 0.235 | 0.017 |
| output latches | 0.283 | 0.001 | 0.038 |
| array | 0.000 | 0.083 | 0.006 |
| header | 0.000 | 0.000 | 0.006 |
| total | 2.983 | 3.837 | 0.654 |

Energy bench at tt, commit 92abaca (`signoff sim signoff/sram16x16.toml energy --corner tt`),
extracted columns. Its flips_ok is 64, and its average current over the power bench's window is
142.37 uA against the power bench's 142.33 uA.

A write and a read take 6.82 pJ together, which is 142 uA at 1.2 V and 40 ns. A current of 120 uA
would need 5.76 pJ, about 1.1 pJ less. The control block takes 47 % of the energy and the column periphery
42 %. On schematic columns the same periphery took 0.98 pJ of a read and 1.15 pJ of a write
(energy bench, commit 8cf46ea, on the earlier stimulus). The extracted bitline carries 25 fF against 7.8 fF, so the precharge
restores more charge after each read, and in a write the driver and its boost capacitor move a
bitline three times heavier, which the precharge then brings back from below ground. The read
bitline's swing, which runs well past the split that the amplifier needs, and the control's six
column lines are where the energy can come from.

## Counting a flip

In the first run of the flip count, flips_ok was 32 of 64 although every written cell had
flipped. The count required a low Q to be at or above 0 V, to tell a failed measure from a real
one, and the low cells sat about 0.1 uV below ground. The count now starts each measure from half
the supply, which counts as neither rail, and sets no sign on the low level (tools/macro_bench.py,
flip_lines).

## CPU time

| bench | time points | iterations | analysis time |
|---|---|---|---|
| power, commit 92abaca | 2943 | 12973 | 254 s |
| energy, commit 92abaca | 4086 | 65979 | 1422 s |

The energy bench takes five times the power bench's iterations for the same circuit and step
control. The likely cause is its nine ammeters, whose branch currents Newton must settle to within
abstol (1 pA) although some of them are nanoamperes beside milliamperes in the others. A copy of
the two-word energy deck with abstol at 1e-10 took 804 s against 1372 s (3447 points and 38131
iterations against 4113 and 67318), and its totals and every block above 0.01 pJ moved by 0.1 % or
less. The bench keeps the sign-off's options all the same. No row reads the energy bench, so
`signoff run` does not run it.

## Energy bench stopped on the present control

On commits 3ac8c43 and e3a2302, with the read sense gate and its sense_timing gates, the energy bench
at tt stopped with 'timestep too small' between 35.2 and 35.5 ns, about 5 ns after the first
write's edge: at trtol 30 (the power bench's options), at ngspice's own trtol, and at ngspice's own
trtol with a largest step of 100 ps instead of 500 ps. The power bench, the same circuit without
the ammeters, ran through on both commits. With abstol at 1e-10 A, which the ammeters' branch
currents must settle to rather than 1 pA, a copy of the deck of e3a2302 ran past 35.3 ns both at
ngspice's own trtol (stopped by hand at 131 ns to free the machine for CI) and at trtol 30, which
ran to the end. The bench now takes trtol 30 with abstol 1e-10 (ENERGY_OPTIONS in
tools/macro_bench.py). The cause of the stop is not known beyond the runaway of
doc/notes/timestep_too_small.md; abstol moved where Newton works, and the margin of the bench at
other corners or contents has not been run.

Energy bench at tt on commit e3a2302 with those options, extracted columns, 94,612 iterations and
5,204 time points in 2,602 s (ngspice on the deck that `signoff sim` wrote, options edited):

| block | read (pJ) | write (pJ) | between cycles (uA) |
|---|---|---|---|
| control | 1.556 | 1.838 | 0.101 |
| column periphery (precharge, write driver, amplifier) | 0.943 | 1.867 | 0.550 |
| row decoder | 0.187 | 0.253 | 0.019 |
| output latches | 0.283 | 0.000 | 0.019 |
| array | 0.000 | 0.083 | 0.005 |
| header | 0.000 | 0.000 | 0.006 |
| total | 2.970 | 4.042 | 0.700 |

Its flips_ok is 64 and its average current 146.44 uA, against 146.13 uA of the power bench on the
same netlist. Against commit 92abaca the read costs 0.17 pJ less in the columns, whose bitlines
swing less since the sense gate ends the wordline, and 0.14 pJ more in the control block, whose
sense gates are new.
