# Model bench: the amplifier run and the cell current

## Amplifier run stopped at ff

The first model bench (commit 0e318fc) stopped at ff with 'model bench: the sense run failed'. Its
sense deck drove SAE and SAI straight from PWL voltage sources, and ngspice ended the second of its
two decisions at 6.5 ns with 'Timestep too small ... trouble with node "vsae#branch"', so the
measures of that decision found nothing (rerun of that commit with `signoff sim
signoff/sram16x16.toml model --corner ff`).

Cause: an ideal source straight on the gates of the extracted amplifier, with nothing to limit the
current through its branch when the latch regenerates, and no largest step.

Fix: SAE and SAI reach the amplifier through 200 ohm, as every other bench drives its inputs
through a source resistance, and the run takes a largest step of 20 ps (commit f09ea61). The bench
has run at every corner since.

## Split from a held bitline

The same first bench took the cell current from a bitline held at a fixed level. At ss it gave
39.6 uA, and the model's split at SAE came out at 278.3 mV against 234.6 mV in the transistor read,
19 % high, while the access time still agreed within 0.08 % because QLE, not the amplifier, sets Q
(rerun of commit 0e318fc at ss).

Cause: the held line measures the current at one bitline level with the wordline fully on, while in
a read the bitline falls and the wordline is still turning on. Which of the two gave most of the
19 % was not measured apart.

Fix: the cell run lets row 3 read a 1 onto a floating BLB, and the slope of BLB between 0.15 and
0.35 ns after the wordline's half point, with the bitline capacitance, gives I_CELL_UA; the line's
start gives T_WL_ON_NS (commit eeabc6a). The split now agrees within 2 % at ss and 1 to 7 % over
the corners (doc/notes/model.md).

The floating-bitline cell run was replaced again when the replica capacitance stopped being worked
back (below).

## Replica capacitance from a charge step

Until commit 1a5d03f the replica bitline's capacitance was worked back from the control run's
RWL-to-trip time (228.2 fF at tt), so the model's CLK to SAE equalled the control run's and the
access time could not show an error of the replica loop. The present bench steps the control
block's own replica bitline from VDDP to the trip level with RWL held low and takes its charge:
190.5 fF at tt. With that capacitance and the current of the line held at 0.75 VDD, the model's SAE
came 28 ps early at tt and its split 16 % low, in a trial on the working tree of 1a5d03f at tt.

Cause: the replica cells need time to turn on after RWL's half point, which the worked-back
capacitance had absorbed. The held line's current matched the line's slope in the control run
within 1 % (5.8 V/ns at tt).

Fix: the replica run raises RWL on the held line and takes the turn-on delay, T_RWL_ON_NS, from the
charge that the line draws over the 0.5 ns after RWL's half point, and the current at the middle of
the swing. With RWL as a straight ramp through the control run's 20 % and 80 % times, T_RWL_ON_NS
was 21 ps at tt and the model's SAE still 3 ps early at tt and 8 ps early at ss; with RWL repeating
the control run's shape it is 31 ps, and the model's SAE is 6 to 10 ps late at every corner (runs
final-C in doc/notes/model.md).

## Split at SAE

With the replica repaired, the model's split at SAE came 6 % low at ff (cell run as in the section
above, in a trial on the working tree of 1a5d03f) and 11 % low at tt once the cell run sampled the
bitline at the control run's SAE time, against the limit of 10 % of the new model_split row.

Cause: two differences between the cell run and the macro's read. The cell run drove the wordline
with a straight ramp that reaches the supply 61 ps after its half point at ff, while the decoder's
wordline reaches 90 % at 62 ps and 98 % only at 126 ps, which made the old cell run's split too
large. And in the read the amplifier starts to pull the bitline apart while SAE rises, before SAE's
half point, where the split is taken; a cell run without the amplifier misses that part, about 8 %
of the split at tt.

Fix: the control run measures the wordline's times at 10 to 98 % of VDD, and the cell run repeats
that shape; the cell run fires the column's amplifier with the control run's SAE edge and SAI
spacing at the control run's SAE time after the wordline, and samples the split there and 50 ps
before. The split is then 1 to 5 % above the transistors' at every corner (doc/notes/model.md).

## Sleep levels at -40 C

The first sleep run swept VDDP from the supply to 0 V in 24 steps behind the header, control block,
decoder and one column. It took 29 s of CPU at tt, and at ss it was stopped by hand after 326 s,
with gmin and source stepping failing at the lower levels ('singular matrix' at a bitcell's gate
node). A staircase transient instead of the sweep left currents of microamperes a nanosecond after
each step at ss, against a leakage of nanoamperes, and an operating point with VDDP left to settle
failed at ss.

Cause: at -40 C and low VDDP the periphery's logic nodes and the bitlines are held only by
leakage of femtoamperes, so the DC matrix is nearly singular and the nodes settle over
microseconds.

Fix: the sleep levels are taken where the operating points converge: VDDP at the supply (the
control run's own operating point, and the column's) and at half the supply, and the settled
level comes from an exponential law through the two (doc/notes/model.md). The sleep runs take 1.4
to 1.6 s of transient and one operating point each.
