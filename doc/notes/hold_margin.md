# Hold margin in retention

In retention the sources of the array's NMOS devices sit on VSSA, at a level that the clamp, the
off footers and the array's own leakage set. The holdmargin bench (benches/holdmargin.sp) finds
that level on one column and then takes the hold static noise margin of a separate bitcell with
mismatch, wordline and bitlines low, its VDD pin at the corner's VDD and its VSSA pin at the level
found. Its NMOS bodies stay on VSS. The bench prints two figures.

| figure | meaning |
|---|---|
| vssa_mv | VSSA of the column in retention, from its operating point |
| hold_mv | hold static noise margin of the cell under test, the smaller of its two lobes |

The rows retention_hold_mean and retention_hold_sigma, and the goal retention_hold_4sigma_mv (mean
minus 4 sigma, 50 mV or more), read hold_mv with 100 samples at every corner.

## Settled VSSA

The column is held as the array sits in retention. FEN is at 0 V, and VDDP and the periphery lines
(PRE_N, WEN, BOOST, SAE, SAI, DW) are at 0 V because the periphery is off. Every wordline is at 0
V, and the bitlines and the amplifier outputs float. The sixteen cells hold a checkerboard set by
.nodeset, and an operating point finds VSSA. The operating point is accepted only if every cell
holds its own value by more than half of VDD minus VSSA and VSSA lies between 0 V and VDD/2.
Otherwise the deck prints the number of cells held and no margin. A failed operating point leaves
VSSA at its initial value of -1 V, so it fails the same test, and its ngspice error voids the run.

The column carries mismatch in the sampled runs as well, so each sample's VSSA is that of its own
column. VSSA hardly depends on where the bitlines sit. With VDDP at VDD, so that the precharge
holds both bitlines high, the nominal schematic column settled at 186.1 mV at ff against 181.1 mV
with VDDP at 0 V, and at 246.3 mV against 246.2 mV at ss.

## Butterfly

Two forcing sources on the cell under test each hold one storage node at the other node minus or
plus a swept voltage vk, and a series resistor that `alter` switches between 1 mOhm and 1 TOhm
connects one of them at a time. A sweep of vk therefore walks each butterfly curve along the lines
qb - q = vk, so both curves are sampled on the same diagonals. The side of the square between them
at a given vk is half their difference in q + qb, and the margin is the largest side in the smaller
lobe. No interpolation is needed, and since q + qb changes by at most the step of vk from one point
to the next, a coarse step loses little. The sweep runs from -(VDD - VSSA) to VDD - VSSA in 20 mV
steps.

| method, nominal cell at tt, schematic column | hold margin |
|---|---|
| vk swept in 20 mV steps (the bench) | 437.15 mV |
| vk swept in 10 mV steps | 437.31 mV |
| vk swept in 2 mV steps | 437.37 mV |
| forced node swept in 2 mV steps, curves interpolated (the method of benches/readstab.sp) | 437.35 mV |

The column stays in the circuit during both sweeps, and ngspice solves it again at every point. A
sweep of the forced node in 2 mV steps, as the read margin bench does, took 4.5 CPU seconds a
sample for that reason (schematic column). One sample of the bench as it stands, on the extracted
column, takes 1.04 to 1.32 CPU seconds in three runs of the first ss sample by hand on a busy
machine, of which about 0.7 s is analysis and the rest the loading of the netlist and the kit's
mismatch models. The 100 samples took 110.8 CPU seconds at ss and 120.7 at ff through `signoff sim`
with two jobs.

## Results

`signoff sim signoff/sram16x16.toml holdmargin --corner C --samples 0 --out /tmp/C/hm_C` at each
corner, and `--samples 100 -j 2` at ff and ss, on the working tree of 2026-12-25: the column
extracted from its layout as redrawn with VSSA and the footer (build/gds/column.gds of 04:30), the
cell under test from its schematic.

| corner | VDD | temp | VSSA, nominal | hold margin, nominal |
|---|---|---|---|---|
| tt | 1.20 V | 27 C | 151.5 mV | 437.8 mV |
| ss | 1.08 V | -40 C | 243.4 mV | 375.8 mV |
| ff | 1.32 V | 85 C | 180.9 mV | 422.5 mV |
| sf | 1.08 V | -40 C | 228.9 mV | 363.1 mV |
| fs | 1.32 V | 85 C | 139.7 mV | 443.1 mV |

| corner, 100 samples | VSSA, range and sigma | hold margin mean | sigma | mean minus 4 sigma |
|---|---|---|---|---|
| ff | 151.3 to 225.2 mV, 17.4 mV | 412.2 mV | 8.17 mV | 379.5 mV |
| ss | 208.4 to 285.1 mV, 17.2 mV | 367.2 mV | 9.56 mV | 329.0 mV |

The goal of 50 mV at mean minus 4 sigma is met with a wide margin at both sampled corners. sf has
the smallest nominal margin (363.1 mV) and was run without mismatch only. The column's VSSA at ff
(181 mV) is below the 0.30 to 0.34 V of the design review's estimate, and at ss (243 mV) above its
0.19 V. The sleep bench, which holds the whole array in retention, gives the macro's own level for
comparison.
