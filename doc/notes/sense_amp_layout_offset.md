# Systematic offset of the first drawn sense amplifier

The first drawn amplifier had an offset of -47.7 mV at tt with no mismatch, against -0.8 mV on the
schematic (saoffset bench, nominal sample, extracted sense_amp). With a 100 to 190 mV split at SAE
it read a 0 as a 1 at tt, ss and sf in the column bench.

Cause: two imbalances between SN and SNB. The TAIL track ran next to SNB's track only, so the
falling tail coupled 1.39 fF into SNB against 0.19 fF into SN. The latch was one ABBA diffusion per
pair, which gives SN two end drains (0.68 um2 a device kind) and SNB one shared drain (0.38 um2).
A run of the extracted netlist with every junction set alike gave +0.8 mV, and one with the coupling
capacitors removed still gave -21 mV, so the junctions were the larger part.

Fix: every latch finger has diffusion of its own, ABBA in one orientation with source below and
drain above, so both nodes carry four equal drains. The TAIL track lies midway between the SNB and
SN tracks, and the upper n dummy sits on TAIL so that the top drain has a TAIL strip above it as
the others do. The offset at tt is now -5.5 mV with no mismatch (extracted), and the sigma over 100
samples is 6.1 mV. The rest comes mostly from SAE and SAI, which couple about 0.05 fF more into SN
than into SNB, through the SAE gate bar under SN's track and the SAI line near SN's drain. On the
step before this one (-7.0 mV), removing the SAE or the TAIL capacitors from the extracted netlist
gave -2.3 mV and removing the SAI ones -0.8 mV, in steps of 1.6 mV. A move of SN's track round the
SAE bar was tried and gave -14.8 mV, since SN then lost its crossings of the TAIL strips, so it was
taken back.

The amplifier was redrawn with its tail midway between the SN and SNB tracks and SAE brought in
through a symmetric poly ring, which took the offset with no mismatch to -0.78 mV at tt, the
search's smallest step (saoffset bench, extracted, working tree of 2026-12-25;
doc/notes/column_abutment.md).
