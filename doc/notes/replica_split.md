# Bitline split at SAE

The first cut fired SAE at 380 to 490 mV of real bitline split against a budget of 200 mV (control
bench, schematic: 471 mV tt, 417 mV ss, 491 mV ff, 378 mV sf).

Cause: a nominal cell discharges the bitline at about 2 to 4 mV/ps at tt, and the first cut had
three gates of about 40 ps from the replica trip to SAE, on top of the replica line's own fall and
a replica wordline that rose 20 ps behind the real one. With the delay from the wordline to SAE
made of these parts, 200 mV needs SAE about 100 ps after the wordline at tt.

Fix:
- SAE is a NOR2 of the read flag and the replica bitline itself (12 um series pull-up for 80 fF),
  one gate from the replica line, so the only delay outside the replica loop is that gate.
- The replica row is a NAND2 and a 2.4/4.5 um driver, against a NAND3 and a 2.4/3.0 um driver in
  each row, so RWL leads the selected wordline by 50 to 100 ps and covers that gate. The 16 dummy
  cells on RWL were dropped: the 16 replica cells of the control block are its load, the gate load
  and wire of a wordline.

| corner | split at SAE, -40 C | split at SAE, 85 C | tacc, -40 C | tacc, 85 C |
|---|---|---|---|---|
| tt | 206.1 mV | 214.5 mV | 1.418 ns | 1.467 ns |
| ss | 174.6 mV | 181.0 mV | 2.304 ns | 2.289 ns |
| sf | 154.6 mV | 159.4 mV | 1.838 ns | 1.815 ns |
| fs | 268.5 mV | 282.7 mV | 1.159 ns | 1.246 ns |
| ff | 238.1 mV | 244.1 mV | 0.964 ns | 1.030 ns |

Read bench (macro, schematic), each corner's process and supply at both temperature ends, the
smallest split of the 16 columns. The SAI gate was changed after these runs (doc/notes/read_yield.md),
which moves neither SAE nor the split.

The split still follows the supply (the replica trip is a fraction of VDD, and fs and ff run at
1.32 V against 1.08 V at ss and sf) and the NMOS-PMOS skew: the SAE gate switches on its PMOS
pull-up, so at sf it fires early against a slow cell and at fs late against a fast one. Scaled to
1.08 V the spread is 155 to 231 mV. The read yield bench shows that the lowest figure, at sf, still
reads a 4-sigma-weak cell against a 4-sigma offset right.

The replica row now leads the real rows, which the plan did not have; the change was reviewed on
its own (doc/design_review.rst, V1 to V3). Since the read sense gate came in (doc/notes/read_timing.md)
SAE is two inverters after the gate that sees the line, and the split at SAE is given there at
every corner.

## Extracted bitline

Once the columns were extracted the split at SAE fell to 83 to 86 mV at ss (read bench, extracted
columns, before the change below). Cause: the bitline is 25.0 to 25.5 fF drawn against 7.8 fF on
the schematic, while the replica line, which stays in the control block's schematic, kept the load
that had been sized on the schematic's bitline. Fix: the replica line's gate capacitor grows from
2 x 1 um to 4 x 2.6 um (cells/control.sp). Trials at ss -40 C with 2 um wide gates of 2.2, 2.8
and 3.4 um gave 120, 139 and 157 mV.

| corner | split at SAE, -40 C | split at SAE, 85 C | tacc, -40 C | tacc, 85 C |
|---|---|---|---|---|
| tt | 250.2 mV | 248.7 mV | 1.500 ns | 1.551 ns |
| ss | 211.0 mV | 213.0 mV | 2.434 ns | 2.420 ns |
| sf | 203.3 mV | | 1.952 ns | |
| fs | 301.6 mV | 301.9 mV | 1.221 ns | 1.315 ns |
| ff | 289.6 mV | 280.4 mV | 1.020 ns | 1.090 ns |

Read bench, extracted columns, `signoff sim signoff/sram16x16.toml read --corner C` at each
corner's process and supply (sf at -40 C only), the smallest split of the 16 columns. The two
corners at 1.08 V fire at about 200 mV. At 1.32 V the split is 280 to 300 mV, because the replica
trip is a fraction of VDD (211 mV scaled to 1.32 V is 258 mV); the rest is most likely the faster
cell moving its bitline further during the SAE gate's own delay, which was not measured apart. This costs about 0.1 ns of access there and no read margin.
