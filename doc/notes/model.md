# Real-number model of the macro

model/sram16x16.sv is an event-driven SystemVerilog model of sram16x16 (module sram16x16_model)
whose read timing is built from the same steps as the circuit: decoder and wordline, bitline
discharge, replica bitline and sense enable, amplifier decision, output latch. The periphery supply
VDDP is a real number that falls in sleep and ramps back through the header. The input registers
and the cycle count are clocked logic cleared by ISO, as in the control block, and each cycle they
start runs its steps as real-number delays. The tt parameters are
in model/sram16x16_tt.svh, which the model bench writes (`make model-defaults`). The model includes
that file by its path from the project's root, so it is compiled from the root:

    iverilog -g2012 -o build/model/sim.vvp model/sram16x16.sv your_bench.sv

Every parameter can be set per instance (`sram16x16_model #(.I_CELL_UA(43.1)) ...`), which the model
bench does at each corner. Times are in ns, voltages in V, currents in uA and capacitances in fF,
so C * V / I is in ns.

| port | direction | function |
|---|---|---|
| CLK | input | rising edge starts a cycle if CS is 1 and ISO is 0 |
| CS, WE | input | cycle enable, 1 write and 0 read |
| A[3:0], D[15:0] | input | word address and write data, taken at the edge |
| Q[15:0] | output | read data, held until the next read and through power-down |
| SLEEP | input | 1 turns the header off |
| ISO | input | 1 blocks cycles, resets the control block, holds Q |

## Read

A read started at time 0 (the CLK edge) runs through these steps, with vp the VDDP level at the
edge:

| step | equation |
|---|---|
| replica wordline, selected wordline | T_CLK_RWL_NS, T_CLK_WL_NS (half of VDD) |
| replica bitline trip, sense enable | t_sae = T_CLK_RWL_NS + C_RBL_FF (vp - V_TRIP_V) / I_RBL_UA + T_TRIP_SAE_NS |
| bitline split at SAE | split = I_CELL_UA (t_sae - T_CLK_WL_NS - T_WL_ON_NS) / C_BL_FF |
| amplifier decision (SO at half VDDP) | t_so = t_sae + T_SA_NS + TAU_SA_NS ln(V_SWING_V / split) |
| output latch enable | t_qle = t_sae + T_SAE_QLE_NS, open for T_QLE_OPEN_NS |
| Q | t_q = max(t_so + T_SO_Q_NS, t_qle + T_QLE_Q_NS) |

The read returns an unknown word if vp is below 90 % of VDD_V, if the split is below V_OFFSET_V
(the read yield bench's offset), or if the amplifier decides after QLE has closed. The cycle ends
internally at T_READ_END_NS, when precharge returns.

## Write

The word is written at T_WRITE_END_NS, when the wordline has fallen and precharge returns. At
T_CLK_BOOST_NS the 0-side bitline is boosted, from the VDDP of that moment (vp), to

    v_boost = -vp * C_BOOST_FF / (C_BOOST_FF + C_BL_WRITE_FF + C_NBL_FF) * (1 - DRAIN_FRACTION)

where DRAIN_FRACTION is the share of the peak that the written cell drains back once it flips. The
word becomes unknown if v_boost does not reach the cell's flip level V_FLIP_V, or if VDDP was below
90 % of VDD_V at the edge.

## Supply, isolation and power-down

VDDP follows the last change of SLEEP. With SLEEP low it starts T_HEADER_NS after the change and
ramps as VDD_V - (VDD_V - v0) exp(-t / TAU_WAKE_NS) from the level v0 it had; with SLEEP high it
decays towards VDDP_SLEEP_V with TAU_SLEEP_NS. VDDP is 0 V at time 0 with the header on. VDDP is
computed when it is needed, and the model schedules no event outside a cycle, so a bench ends by
$finish or by running out of events as it would without the model.

| case | model |
|---|---|
| CLK edge with ISO high, or CS low | no cycle |
| cycle started with VDDP below 90 % of VDD | Q (read) or the word (write) unknown |
| ISO rising before a cycle's internal end | that cycle is lost: Q or the word unknown |
| a new cycle before the last one ended | both unknown |
| SLEEP high while ISO is low | the whole array and Q unknown, since the clamps are off while VDDP falls |
| SLEEP high with ISO high | array and Q kept (array and output latches on VDD) |

tests/cases/model_power_down.sv checks each of these cases (tests/test_model_bench.py).

## Parameters

Each parameter that the read uses is measured by a block run of the model bench at the corner, on
the netlists of the macro: the extracted column and sense amplifier, the schematic control block,
row decoder, output latch and header, and the kit's inverter as the load on Q.

| parameter | tt | block run | how |
|---|---|---|---|
| T_CLK_WL_NS | 0.965 | control | control and row decoder with sixteen columns' line charge, CLK to row 3's wordline at half VDD |
| T_CLK_RWL_NS | 0.897 | control | CLK to RWL at half VDD |
| V_TRIP_V | 0.310 | control | RBL level when the trip inverter's output crosses half VDD |
| C_RBL_FF | 228 | control, bitline | I_RBL_UA times the RWL-to-trip time over the fall (VDDP - V_TRIP_V) |
| T_TRIP_SAE_NS | 0.060 | control | trip to SAE at half VDD |
| T_SAE_QLE_NS, T_QLE_OPEN_NS | 0.231, 0.397 | control | SAE to QLE rising, QLE high time |
| T_READ_END_NS, T_WRITE_END_NS | 1.95, 3.05 | control | CLK to PRE_N falling in a read and in a write |
| C_BL_FF | 39.2 | bitline | charge into BLB of the extracted column, stepped down 200 mV with the amplifier on the bitlines (SAI low) |
| I_RBL_UA | 1125 | bitline | sixteen replica cells on a line held at 0.75 VDD, RWL high |
| I_CELL_UA, T_WL_ON_NS | 77.4, 0.028 | cell | row 3 of the extracted column reads a 1 onto a floating BLB, the wordline through 200 ohm with the control run's edge; slope of BLB between 0.15 and 0.35 ns after the wordline's half point times C_BL_FF, and the line's start time from the level before the wordline |
| T_SA_NS, TAU_SA_NS | 0.076, 0.030 | sense | extracted amplifier between two bitlines of C_BL_FF, splits of 100 and 300 mV, SAE and SAI with the control run's edge and spacing; SAE to SO at half VDD, fitted with V_SWING_V at half VDDP |
| T_SO_Q_NS, T_QLE_Q_NS | 0.070, 0.108 | latch | output latch loaded by the kit inverter, Q rising: SO with QLE open, and QLE with SO set |
| T_HEADER_NS, TAU_WAKE_NS | 3.34, 1.37 | header | header waking 2 pF of periphery from 0 V (as the header bench), VDDP's 10 % and 90 % crossings after SLEEP falls |

The write and supply parameters are not measured by the model bench. They are fixed in
tools/model_bench.py: C_BOOST_FF 4.3 (the drawn cap_cmim), C_BL_WRITE_FF 25.0 (column_loads
bench, amplifier isolated), C_NBL_FF 3.0 and DRAIN_FRACTION 0.1 (which put v_boost at -144 mV at
tt, against -124 to -170 mV from the write bench over the corners), V_FLIP_V 0.15 (write margin
mean of 281 mV at sf on a boosted level near -124 mV), V_OFFSET_V 0.033 (the read yield row's
offset), and TAU_SLEEP_NS 1000 and VDDP_SLEEP_V 0 for the fall of VDDP in sleep, which takes
microseconds or longer on the periphery's leakage.

## Model bench

The command bench `model` (tools/model_bench.py) runs the six block decks above, writes the
parameters (sram16x16_CORNER.svh in its run folder), reads row 3 in Icarus with those parameters,
then runs one transistor read cycle: the column bench's circuit with extracted column 0, its output
latch and a kit inverter on Q, the schematic control, row decoder and header, and fifteen columns as
line charge, driven through 1 kohm with 100 ps edges. ISO holds the control block in reset for
15 ns, and the read of a 1 on row 3 starts at 20 ns. Every deck includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. A failed run, a measure that found nothing or a model read of the wrong value
stops the bench with a non-zero exit. It prints every parameter, the split at SAE and CLK to SAE of
both, both access times, tacc_err_signed_pct and tacc_err_pct (the row model_read_access, 10 % or
less), and cpu_s.

Runs `signoff sim signoff/sram16x16.toml model --corner C --out build/model/C` on commit d1a611d,
extracted column and amplifier, the other blocks schematic; access times are CLK to Q at half VDD:

| corner | model tacc (ns) | transistor tacc (ns) | error (%) | split at SAE, model / transistors (mV) | CPU s |
|---|---|---|---|---|---|
| tt | 1.476 | 1.473 | +0.23 | 285 / 275 | 42.2 |
| ss | 2.362 | 2.363 | -0.04 | 237 / 235 | 40.9 |
| ff | 1.054 | 1.051 | +0.29 | 320 / 300 | 41.7 |
| sf | 1.894 | 1.893 | +0.07 | 229 / 224 | 44.3 |
| fs | 1.275 | 1.272 | +0.27 | 337 / 323 | 42.4 |

The access time agrees this closely because of the read path. At every corner QLE, not the
amplifier, sets Q (t_qle + T_QLE_Q_NS is 0.12 to 0.28 ns later than t_so + T_SO_Q_NS), and SAE is
timed by the replica loop, whose delays come from the control run with the same blocks and loads.
The split, which sets the amplifier's decision and the read yield, is 1 to 7 % larger in the model.
What is left of the error is in the parts that the model composes: line charge in place of fifteen
columns, and the latch's delays taken with bench edges of the measured slope.

CPU time is of one thread, taken by the bench from its own process and its children (ngspice and
Icarus), with one other model bench beside it. Of the 41 to 44 s, ngspice's transient analysis takes
19 to 20 s in the control run (two cycles) and 15 to 17 s in the transistor read, under 1 s in each
of the other five runs, and the rest is the start-up of seven ngspice runs with the kit's models.

## March test

`make march` runs March C- (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0) over all 16
words on the model at its tt defaults, 50 MHz, once with a solid background (0000 and FFFF) and once
with a checkerboard (5555 and AAAA on alternate words, and the inverse), 160 reads in all. Run on
commit d2ed432 (the tt parameters of the model bench on d1a611d): 160 passed, 0 failed.

## Supply and temperature

`make model-pvt` runs the model bench at tt process over the specification's supply and temperature
range, each point with its own block runs, and draws doc/model_tacc.png. Run on commit d1a611d
(`signoff sim ... model --corner tt --at vdd=1.08,1.2,1.32 --at temp=-40,27,85`), model against the
extracted column with the schematic periphery:

| VDD (V) | temp (C) | model tacc (ns) | transistor tacc (ns) | error (%) | split, model / transistors (mV) |
|---|---|---|---|---|---|
| 1.08 | -40 | 1.890 | 1.889 | +0.05 | 249 / 243 |
| 1.20 | -40 | 1.453 | 1.451 | +0.13 | 286 / 275 |
| 1.32 | -40 | 1.181 | 1.178 | +0.24 | 321 / 306 |
| 1.08 | 27 | 1.870 | 1.869 | +0.07 | 250 / 244 |
| 1.20 | 27 | 1.476 | 1.473 | +0.23 | 285 / 275 |
| 1.32 | 27 | 1.221 | 1.218 | +0.22 | 319 / 305 |
| 1.08 | 85 | 1.869 | 1.867 | +0.10 | 247 / 242 |
| 1.20 | 85 | 1.503 | 1.499 | +0.26 | 280 / 271 |
| 1.32 | 85 | 1.261 | 1.258 | +0.25 | 313 / 299 |

The nine runs took 410 CPU seconds, two at a time. Access time falls by about 0.6 ns over the supply
range. At 1.08 V the cold end is the slowest by 20 ps and at 1.32 V the hot end by 80 ps, the
temperature inversion of low-threshold devices near their lowest supply.

![read access over supply and temperature](../model_tacc.png)

## Planted fault

tests/faults/replica_load_length.patch gives the replica bitline's gate capacitor (xcrbl in
control.sp) L 0.26 um in place of 2.6 um. In a copy of commit d2ed432 with the patch, the model
bench at ss moved as follows (the ss run above for the clean figures):

| figure | clean | patched |
|---|---|---|
| c_rbl_ff | 200.0 | 104.8 |
| v_trip_v | 0.154 | 0.105 |
| t_clk_sae_spice_ns | 1.797 | 1.661 |
| split_spice_mv / split_model_mv | 234.6 / 237.4 | 83.2 / 88.5 |
| tacc_spice_ns | 2.363 | 2.221 |
| tacc_err_pct | 0.04 | 0.16 |

The model follows the fault, so model_read_access stays met; the read yield row catches it.
`signoff sim signoff/sram16x16.toml readyield --corner ss` on a patched copy of commit d07a8c9,
whose cells and readyield bench are those of d2ed432, gave bits_ok 0 (read_yield missed, against 2
in the clean-clone CI run of f1cee3d), with a split at SAE of 2.9 mV for the weak cell against the
offset, where that run had 110.1 mV. The [[fault]] entry in signoff/sram16x16.toml reruns
read_yield at ss and sf.
