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
