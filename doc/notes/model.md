# Real-number model of the macro

model/sram16x16.sv is an event-driven SystemVerilog model of sram16x16 (module sram16x16_model)
whose read timing is built from the same steps as the circuit: decoder and wordline, bitline
discharge, replica bitline and sense enable, amplifier decision, output latch. The periphery supply
VDDP is a real number that falls in sleep and ramps back through the header, the array's source
rail VSSA is a real number that leaves VSS in retention, and the macro's supply current in each
power mode is a real number. The input registers
and the cycle count are clocked logic cleared by ISO, as in the control block, and each cycle they
start runs its steps as real-number delays. The tt parameters are in model/sram16x16_tt.svh, which
the model bench writes (`make model-defaults`). The model includes that file by its path from the
project's root, so it is compiled from the root:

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
| RET | input | 1 with SLEEP 1 turns the footers off (retention) |

The ports are in the order of cells/sram16x16.sp, less VDD and VSS. The model also holds these
real variables, which a bench can read by hierarchical name:

| variable | unit | meaning |
|---|---|---|
| vddp | V | periphery supply at the last cycle or SLEEP change (vddp_at(t) at any time) |
| vssa | V | array source rail: 0 with the footers on, VSSA_RET_V in retention, NaN if SLEEP or RET leaves it undefined |
| i_vdd_ua | uA | supply current of the present mode with no cycle running, NaN outside the four modes |
| retention | | SLEEP and RET, 1 in retention |

## Read

A read started at time 0 (the CLK edge) runs through these steps, with vp the VDDP level at the
edge:

| step | equation |
|---|---|
| replica wordline, selected wordline | T_CLK_RWL_NS, T_CLK_WL_NS (half of VDD) |
| replica bitline trip, sense enable | t_sae = T_CLK_RWL_NS + T_RWL_ON_NS + C_RBL_FF (vp - V_TRIP_V) / I_RBL_UA + T_TRIP_SAE_NS |
| bitline split at SAE | split = I_CELL_UA (t_sae - T_CLK_WL_NS - T_WL_ON_NS) / C_BL_FF |
| amplifier decision (SO at half VDDP) | t_so = t_sae + T_SA_NS + TAU_SA_NS ln(V_SWING_V / split) |
| output latch enable | t_qle = t_sae + T_SAE_QLE_NS, open for T_QLE_OPEN_NS |
| Q | t_q = max(t_so + T_SO_Q_NS, t_qle + T_QLE_Q_NS) |

The read returns an unknown word if vp is below 90 % of VDD_V, if the split is below V_OFFSET_V
(the read yield bench's offset), or if the amplifier decides after QLE has closed. The cycle ends
internally at T_READ_END_NS, when precharge returns. Which of the two paths sets Q is not assumed:
the model takes the later one, and the model bench prints both the model's and the transistors' SO
and QLE times.

## Write

The write driver takes the 0-side bitline to ground before the wordline rises. At T_CLK_BOOST_NS
the boost takes it further down, from the VDDP of that moment (vp), to

    v_boost = V_BOOST_V vp / VDD_V

since the plate swings by VDDP and couples a fixed share of it into the bitline. V_FLIP_V is the
bitline level below which the cell flips with its wordline at the supply. A cell whose flip level
is above 0 V flips on the grounded bitline and does not wait for the boost. A flip level at or
below 0 V can only be reached by the boost, so the cell flips at the boost or not at all:

| flip level | flip time t_flip |
|---|---|
| V_FLIP_V > 0 | T_CLK_FLIP_NS |
| V_FLIP_V <= 0 and v_boost <= V_FLIP_V | T_CLK_BOOST_NS |
| V_FLIP_V <= 0 and v_boost > V_FLIP_V | none |

The cell needs its wordline until it has flipped. The word is written at T_WRITE_END_NS, when
precharge returns, if

    t_flip < T_WRITE_WL_OFF_NS

and VDDP was at least 90 % of VDD_V at the edge. Otherwise the word becomes unknown.

V_BOOST_V and V_FLIP_V are bitline levels with the wordline at the supply, measured on the drawn
column at the corner. T_CLK_FLIP_NS is the time from CLK after which the cell no longer needs its
wordline, the earliest wordline fall with which the transistor write still takes. It comes 36 to 70
ps after the crossing of the cell's nodes in the full write (t_clk_cross_ns, table below), because a
wordline that falls that early has not reached the supply and the cell slows down before its nodes
cross.

At every corner the flip level is positive and the boosted level is 340 to 670 mV below it (table
under Model bench), so the nominal cell writes with or without the boost. Of the write's own
conditions, only the wordline's fall and VDDP can fail at the corners. At tt the cell flips 1.19 ns
after CLK and the control block ends the wordline at 2.30 ns. The boost's margin against mismatch is
the write margin rows' (wmargin bench), which the model does not repeat.

### Wordline cut short

`make model-write-cut` runs the model bench's write run (`tools/model_bench.py --write-cut`, bench
model_write_cut of corners/model_write_cut.toml, not part of the sign-off) with the wordline's fall
moved to 100 ps before T_CLK_FLIP_NS and to 200 ps after it, both before the boost, and every other
edge as in the control run. A fall that starts before the rise has ended turns the wordline around
below the supply. The same two writes are made in the model with the corner's own VDD_V, V_BOOST_V,
V_FLIP_V, T_CLK_FLIP_NS, T_CLK_BOOST_NS and T_WRITE_END_NS, and the bench stops with a non-zero exit
if the model and the transistors disagree. tests/cases/model_write_pulse.sv makes the same two cuts
in the model at the tt defaults.

Run with `make model-write-cut WRITE_CUT_CORNERS="tt sf fs"` on commit f5df1ea, model against the
extracted column; sf and fs have the lowest and the highest flip level. Times are from CLK, in ns:

| corner | V_FLIP_V (V) | wordline rise | nodes cross | T_CLK_FLIP_NS | early cut: transistors / model | late cut: transistors / model |
|---|---|---|---|---|---|---|
| tt | 0.362 | 1.051 | 1.142 | 1.190 | 1.090: lost / lost | 1.390: written / written |
| sf | 0.221 | 1.338 | 1.460 | 1.530 | 1.430: lost / lost | 1.730: written / written |
| fs | 0.504 | 0.918 | 0.993 | 1.030 | 0.929: lost / lost | 1.230: written / written |

The model and the transistors agree on all six writes. The three runs took 46.9, 52.0 and 52.2 CPU
seconds, most of it in the control run. ss and ff were not run.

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

tests/cases/model_power_down.sv checks each of these cases, tests/cases/model_write_pulse.sv the
write's flip level and pulse, tests/cases/model_sleep_decay.sv the decay of VDDP in sleep, and
tests/cases/model_retention.sv the power modes below: the current of each mode (set a factor of
two apart), VSSA with SLEEP and RET, RET alone leaving the footers on, an unknown RET in sleep, and
data kept through light sleep and retention (tests/test_model_bench.py). One check of model_power_down.sv fails on the tt defaults and stays in
as a listed miss in tests/test_model_bench.py: 'read before VDDP is up is unknown' sleeps 3 us and
expects VDDP to have fallen, but the decay measured at tt has a time constant of 82 us, so VDDP is
still at 1.16 V when the header turns back on and the early read succeeds. model_sleep_decay.sv
makes the same early read after a hundredth and after ten times the decay's time constant.

## Power modes and the array rail

The footers follow FEN = NAND(SLEEP, RET), so RET alone has no effect and VSSA leaves VSS only
with SLEEP and RET both high. The model then takes VSSA at once to VSSA_RET_V, the level where
the rail settles. The real rail gets there in microseconds at ff and up to seconds at ss and cold,
and the model does not follow that rise. The footers pull VSSA back to VSS within nanoseconds
once SLEEP or RET falls, which the model also takes as immediate. The sequencer lowers RET with
SLEEP a full period before ISO falls, so no cycle sees the rail off VSS.

i_vdd_ua gives the macro's current from VDD in the present mode, with no cycle running:

| SLEEP | ISO | RET | mode | i_vdd_ua |
|---|---|---|---|---|
| 0 | 0 | any | active idle | I_ACTIVE_IDLE_UA |
| 0 | 1 | any | standby with ISO | I_STANDBY_UA |
| 1 | 1 | 0 | light sleep | I_LIGHT_SLEEP_UA |
| 1 | 1 | 1 | retention | I_RETENTION_UA |
| 1 | 0 | any | not a mode: the clamps are off and the array is lost | NaN |

An unknown level on a pin the mode depends on also gives NaN. The array keeps its data in light
sleep and in retention alike; the hold margin at the settled VSSA is the hold-margin bench's row,
not the model's. The current of a cycle is not modelled (supply_current is the power bench's).

## Parameters

Each parameter is measured by a block run of the model bench at the corner, on the netlists of the
macro: the extracted column and sense amplifier, the schematic control block, row decoder, output
latch and header, and the kit's inverter as the load on Q. The tt column is from the tt run under
Model bench, except T_CLK_FLIP_NS, VSSA_RET_V and the mode currents, which are from runs that wrote
model/sram16x16_tt.svh.

| parameter | tt | block run | how |
|---|---|---|---|
| T_CLK_WL_NS | 1.057 | control | control and row decoder with sixteen columns' line charge, CLK to row 3's wordline at half VDD |
| T_CLK_RWL_NS | 0.937 | control | CLK to RWL at half VDD |
| V_TRIP_V | 0.310 | control | RBL level when the trip inverter's output crosses half VDD |
| T_TRIP_SAE_NS | 0.125 | control | trip to SAE at half VDD; SAE comes from the read sense gate, which fires before the trip, so this is the sense gate's lead over the trip subtracted from its delay to SAE |
| T_SAE_QLE_NS, T_QLE_OPEN_NS | 0.213, 0.641 | control | SAE to QLE rising, QLE high time |
| T_READ_END_NS, T_WRITE_END_NS | 2.27, 3.35 | control | CLK to PRE_N falling in a read and in a write |
| T_CLK_BOOST_NS, T_WRITE_WL_OFF_NS | 1.66, 2.29 | control | CLK to BOOST rising and to row 3's wordline falling in a write |
| C_RBL_FF | 177.1 | replica | the control block alone in a read with RWL held low: charge of its replica bitline stepped from VDDP to V_TRIP_V, over that step |
| I_RBL_UA | 1089 | replica | the same line held at the middle of its swing, current 0.4 to 0.5 ns after RWL's half point |
| T_RWL_ON_NS | 0.030 | replica | RWL raised with the control run's shape; 0.5 ns less the charge the held line drew over the 0.5 ns after RWL's half point, over I_RBL_UA |
| C_BL_FF | 39.7 | bitline | charge into BLB of the extracted column, stepped down 200 mV with the amplifier on the bitlines (SAI low) |
| I_CELL_UA, T_WL_ON_NS | 69.7, 0.039 | cell | row 3 of the extracted column reads a 1 onto floating bitlines, the wordline driven with the control run's shape and the amplifier fired with its SAE edge and SAI spacing; split before the wordline, at the control run's SAE time after the wordline's half point and 50 ps before it; slope times C_BL_FF, and the line's start |
| T_SA_NS, TAU_SA_NS | 0.062, 0.028 | sense | extracted amplifier between two bitlines of C_BL_FF, splits of 100 and 300 mV, SAE and SAI with the control run's edge and spacing; SAE to SO at half VDD, fitted with V_SWING_V at half VDDP |
| T_SO_Q_NS, T_QLE_Q_NS | 0.069, 0.109 | latch | output latch loaded by the kit inverter, Q rising: SO with QLE open, and QLE with SO set |
| V_BOOST_V | -0.144 | write | row 3 of the extracted column written from 0 to 1 with the control run's precharge, write enable, boost and wordline edges, the other rows holding 0; lowest BLB while BOOST is high |
| V_FLIP_V | 0.362 | flip | row 3 holding 0 with its wordline and BL at the supply, BLB taken down at 0.1 V/ns through 10 ohm; BLB when the cell's nodes cross |
| T_CLK_FLIP_NS | 1.190 | write | the write run again with the wordline's fall moved, bisected to 5 ps between the wordline's rise and its fall in the control run; the earliest fall (CLK to half VDD) with which row 3 still flips |
| VDDP_SLEEP_V, TAU_SLEEP_NS | 0.16, 80300 | sleep, sleep_column, control | see below |
| T_HEADER_NS, TAU_WAKE_NS | 3.44, 1.41 | header | header waking the periphery's capacitance from the sleep runs (2.64 pF at tt) from 0 V, VDDP's 10 % and 90 % crossings after SLEEP falls |
| VSSA_RET_V | 0.152 | modes_column | see below |
| I_ACTIVE_IDLE_UA, I_STANDBY_UA, I_LIGHT_SLEEP_UA, I_RETENTION_UA | 0.0590, 0.0580, 0.0148, 0.0090 | modes_column, modes_sleep, modes_awake | see below |

The control run gives the shapes that the other runs repeat: the wordline's and RWL's times at 10,
30, 70, 90 and 95 % of VDD around their half points, and the edges of SAE, PRE_N, WEN and BOOST.
The wordline's slow top (90 % about 60 ps after its half point at ff) sets
when the cell reaches its full current, so a straight ramp through the 20 % and 80 % times would
overstate the split.

The sleep levels come from three runs in the macro's power-down state (ISO high, SLEEP high, every
control input low). The control run's operating point gives the control block's and decoder's
leakage at VDD, which its header supplies before the cycles start. The sleep run holds VDDP at half
the supply behind the header, control block and decoder, each on its own sense source, and then
takes it up to the supply, and the sleep_column run does the same to one column, with a second
operating point at the supply. I_SLEEP_UA is the leakage at VDD of the control block, the decoder
and sixteen columns. The periphery's leakage is taken as exponential in VDDP through its values at
VDD and VDD/2, and VDDP_SLEEP_V is where it equals the header's off-current at VDD/2, which hardly
changes below it; a level below 0 V is taken as 0 V. C_VDDP_FF is the charge of the upper half step
over VDD/2, and TAU_SLEEP_NS = C_VDDP_FF (VDD_V - VDDP_SLEEP_V) / I_SLEEP_UA, so the model's decay
starts at the measured discharge rate. A sweep of the leakage from VDD to 0 V gave 0.13 to 0.16 V at
tt, against 0.18 V here, and stopped converging at -40 C (doc/notes/model_bench_runs.md), so the
settled level is known to a few tens of millivolts.

The mode currents come from three further runs, each at the corner's supply and temperature.
The modes_column run takes the extracted column with every line low through 1 kohm and the array
holding a 1 on odd rows and a 0 on even ones, at three operating points: awake (FEN and VDDP at
VDD), light sleep (FEN at VDD, VDDP at 0 V) and retention (FEN and VDDP at 0 V, VSSA left
floating, so the operating point finds its settled level). The column's current from VDD counts
FEN's source while FEN is high, since the header's gate drives it from VDD, and VDDP's source while
the header is on. VSSA_RET_V is VSSA in the retention point. The modes_sleep run takes the header,
control block, decoder and sixteen output latches with SLEEP and ISO high, the amplifiers' outputs
low and VDDP held at 0 V, at two operating points: RET low and RET high. Its current from VDD is
the header's off-current into VDDP and the leakage of everything on VDD. VDDP settles at up to
0.22 V at ss and sf, where the header passes a little less than into 0 V: at ss the periphery drew
122 pA with VDDP at VDDP_SLEEP_V against 144 pA at 0 V. VDDP is held at 0 V all the same, because
the operating points at the settled level took 14.5 s at ss against 6.1 s. The modes_awake
run takes the same blocks with the header on and VDDP its own, from an operating point with ISO
high (standby), after which ISO falls and the control block idles with CLK and CS low; the current
settles within 1 to 3 us, so active idle is its mean from 3 to 4 us and must be within 5 % of its
mean from 2 to 3 us. Each mode's current is the periphery run's plus sixteen columns in the
matching state (awake for active idle and standby).

Every operating point is checked before its figures are used. ngspice's 'simulation(s) aborted'
stops the bench. Each state differs from the one run before it in FEN, VDDP or RET, and that level
must be within 5 % of VDD of its setting, so figures left over from a failed point are refused.
The stored states must have held: the smallest difference between a cell's or latch's true and
complement node, signed by the value written, must be at least half of VDD less VSSA. VSSA must be
within 5 % of VDD of VSS with the footers on and between 0 V and half of VDD in retention, and the
header's gate must be at VDD in sleep and at 0 V awake. The idle current must have settled as
above, and every mode's current must be positive. Gmin stepping drops nodesets and once left
all sixteen output latches at their metastable point (330 uA at tt), so the high node of every
cell and latch is tied to VDD through 1 kohm. The node sits at the supply in its state, so the tie
only takes over part of its pull-up's current from the same supply. The operating points take the
current tolerance and the junction conductance (abstol, gmin) down to 1e-15, and the awake run
its current tolerance, because a few pA set the rail at ss.

V_OFFSET_V, 0.033 V, is the one parameter that no run of the model bench measures. It is the read
yield row's offset, a 4-sigma figure of the mismatch runs, and is fixed in tools/model_bench.py.

## Model bench

The command bench `model` (tools/model_bench.py) runs the block decks above, writes the parameters
(sram16x16_CORNER.svh in its run folder), reads row 3 in Icarus with those parameters, then runs
one transistor read cycle: the column bench's circuit with extracted column 0, its output latch and
a kit inverter on Q, the schematic control, row decoder and header, and fifteen columns as line
charge, driven through 1 kohm with 100 ps edges. No parameter is taken from this read. The control
run and the read start from an operating point with ISO high and every bitcell and latch held by its
initial condition; ISO falls at 1 ns and the read of a 1 on row 3 starts at 2 ns. Every deck includes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. A failed run, a measure that found nothing, a replica run in
which precharge returned or the line drew more than 1 % of its current before RWL rose, or a model
read of the wrong value stops the bench with a non-zero exit, and so does a transistor write that
leaves row 3 unflipped or a bisection of T_CLK_FLIP_NS in which no cut write was lost.

The bench prints every parameter, the sleep current and capacitance, whether the transistor write
flipped the cell and when its nodes crossed (t_clk_cross_ns), the model's and the transistors' CLK
to SAE, SO and QLE, the split at SAE and the access time of both, and cpu_s. Two rows read it:

| row | figure | limit |
|---|---|---|
| model_read_access | tacc_err_pct, the model's CLK to Q against the transistor read's | 10 % or less |
| model_split | split_err_pct, the model's bitline split at its own SAE against the transistor read's split at its SAE | 10 % or less |

The model bench in the clean-clone CI run of commit e271f66, with the read sense gate of
doc/notes/read_timing.md and its sense gates at half size (doc/notes/sense_timing_current.md), model
against the extracted column and amplifier with the schematic periphery; times are CLK to Q at half
VDD:

| corner | tacc, model / transistors (ns) | error (%) | split at SAE, model / transistors (mV) | error (%) | cpu_s |
|---|---|---|---|---|---|
| tt | 1.580 / 1.576 | +0.28 | 270.8 / 271.2 | 0.16 | 69.9 |
| ss | 2.535 / 2.530 | +0.20 | 231.2 / 232.4 | 0.51 | 90.3 |
| ff | 1.125 / 1.121 | +0.37 | 282.0 / 275.5 | 2.36 | 89.0 |
| sf | 2.042 / 2.038 | +0.22 | 222.5 / 222.6 | 0.07 | 87.4 |
| fs | 1.359 / 1.356 | +0.23 | 310.9 / 303.9 | 2.30 | 87.2 |

With the retention rail and the column drawn again for abutment, the model bench was run once a
corner, `signoff sim signoff/sram16x16.toml model --corner C` with its own `--out` for each, on the
working tree of 2026-12-25 (commit e50405a, the power header of that tree, and the retention
step's model bench). model/sram16x16_tt.svh was written again by `make model-defaults` on commit
4ce36e4, whose input registers take D on gates only (doc/notes/input_registers.md); the CI run of
ff1411f gives the model against the transistors at every corner (doc/datasheet.md).
Model against the extracted column and amplifier with the schematic periphery:

| corner | tacc, model / transistors (ns) | error (%) | split at SAE, model / transistors (mV) | error (%) | cpu_s |
|---|---|---|---|---|---|
| tt | 1.586 / 1.583 | +0.18 | 260.8 / 262.5 | -0.67 | 103.4 |
| ss | 2.541 / 2.539 | +0.09 | 217.4 / 224.3 | -3.10 | 108.8 |
| ff | 1.131 / 1.127 | +0.40 | 272.8 / 266.6 | +2.35 | 98.8 |
| sf | 2.048 / 2.046 | +0.11 | 214.5 / 214.6 | -0.04 | 103.4 |
| fs | 1.363 / 1.361 | +0.17 | 300.6 / 294.3 | +2.13 | 106.9 |

The mode figures of the same runs, currents from VDD with no cycle running:

| corner | VSSA_RET_V (V) | active idle (nA) | standby (nA) | light sleep (nA) | retention (nA) | array, light / retention (nA) | array in retention against light sleep (%) | periphery, light / retention (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.152 | 59.0 | 58.0 | 14.8 | 9.03 | 9.25 / 3.57 | 38.6 | 5.52 / 5.46 |
| ss | 0.243 | 4.64 | 3.30 | 0.603 | 0.192 | 0.459 / 0.057 | 12.5 | 0.143 / 0.135 |
| ff | 0.181 | 2255 | 2240 | 878 | 695 | 516 / 333 | 64.5 | 362 / 362 |
| sf | 0.229 | 19.8 | 19.9 | 1.93 | 1.04 | 1.05 / 0.205 | 19.5 | 0.881 / 0.835 |
| fs | 0.140 | 501 | 476 | 192 | 124 | 136 / 69.6 | 51.0 | 55.5 / 54.9 |

The array is sixteen columns of the modes_column run, the periphery the modes_sleep run. In
retention the periphery draws within 6 % of its light-sleep current, since only the footer enable
changes state, and at ff in retention it draws more than the array (362 against 333 nA). The mode runs add 14
s of one thread at tt and 17 s at ss to a corner (0.5 to 0.7 s the column, 4.5 to 6.1 s the sleep
run, 9 to 10 s the awake run, each timed alone); most of it is the gmin stepping of the
periphery's operating points and the 4 us of idle after ISO falls. Two or three benches ran side
by side for the cpu_s above.

Both rows are met at every corner in both sets of runs. In both the model and the transistors QLE, not the amplifier,
sets Q: on commit 813fbaa SO rose 97 to 192 ps before QLE in the model and 80 to 162 ps before it in the
transistors, and Q follows QLE by T_QLE_Q_NS. The access time therefore follows the SAE time, and a
fault in the bitline's own parameters shows in model_split rather than in model_read_access.

The other parameters of the same runs:

| parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| T_CLK_WL_NS, T_CLK_RWL_NS | 1.057, 0.937 | 1.674, 1.488 | 0.766, 0.674 | 1.350, 1.200 | 0.920, 0.811 |
| T_WL_ON_NS, T_RWL_ON_NS | 0.039, 0.030 | 0.082, 0.049 | 0.019, 0.020 | 0.054, 0.038 | 0.029, 0.026 |
| I_CELL_UA, C_BL_FF | 69.7, 39.7 | 39.7, 39.3 | 100.0, 39.7 | 43.5, 39.7 | 93.8, 39.6 |
| I_RBL_UA, C_RBL_FF, V_TRIP_V | 1089, 177.1, 0.310 | 585, 153.0, 0.150 | 1588, 187.3, 0.438 | 673, 172.0, 0.277 | 1458, 180.6, 0.348 |
| T_TRIP_SAE_NS | 0.125 | 0.186 | 0.090 | 0.151 | 0.111 |
| T_SA_NS, TAU_SA_NS | 0.062, 0.028 | 0.096, 0.052 | 0.042, 0.019 | 0.074, 0.040 | 0.054, 0.022 |
| T_SAE_QLE_NS, T_QLE_OPEN_NS | 0.213, 0.641 | 0.336, 0.738 | 0.153, 0.590 | 0.264, 0.664 | 0.191, 0.625 |
| T_SO_Q_NS, T_QLE_Q_NS | 0.069, 0.109 | 0.110, 0.194 | 0.051, 0.071 | 0.094, 0.159 | 0.059, 0.082 |
| V_BOOST_V, V_FLIP_V | -0.144, 0.362 | -0.133, 0.249 | -0.152, 0.476 | -0.122, 0.221 | -0.167, 0.504 |
| T_CLK_BOOST_NS, T_WRITE_WL_OFF_NS | 1.660, 2.295 | 2.482, 3.308 | 1.261, 1.796 | 2.039, 2.732 | 1.480, 2.083 |
| T_READ_END_NS, T_WRITE_END_NS | 2.269, 3.349 | 3.319, 4.980 | 1.756, 2.541 | 2.735, 4.029 | 2.043, 3.013 |
| T_HEADER_NS, TAU_WAKE_NS | 3.44, 1.41 | 5.35, 1.72 | 2.40, 1.28 | 4.26, 1.57 | 3.00, 1.35 |
| I_SLEEP_UA, C_VDDP_FF | 0.034, 2643 | 0.0019, 2595 | 1.6, 2693 | 0.0079, 2633 | 0.33, 2657 |
| VDDP_SLEEP_V, TAU_SLEEP_NS | 0.16, 8.0e+04 | 0.23, 1.2e+06 | 0.00, 2.2e+03 | 0.19, 3.0e+05 | 0.00, 1.1e+04 |

The transistor write flipped the cell at every corner. The boost is -122 mV (sf) to -167 mV (fs),
within 3 mV of the write bench's -123.7 and -170.1 mV.

Before the read sense gate, on commit 25046f0, the same bench gave tacc_err_pct 0.18 to 0.84 % and
split_err_pct 0.89 to 4.68 %.

## Wordline that stopped short of 98 %

Once the read wordline was ended at SAE, the model bench stopped at ff and fs: the control run's
measure of the wordline at 98 % of VDD found nothing, because the read wordline now falls before
it gets there. Fix: the wordline shape that the control run measures and the cell and replica runs
repeat ends at 95 % (WORDLINE_SHAPE in tools/model_bench.py).

CPU time is of one thread, taken by the bench from its own process and its children (ngspice and
Icarus). The five runs above took 77.4 to 87.7 s each, two model benches at a time beside six
other simulations on the machine; on commit 25046f0, with two others beside them, they took 61.2
to 66.6 s, and side by side at tt the bench of commit 1a5d03f took 54.8 s against 60.8 s. Of a run, ngspice's transient analyses take 38 to 45 s over about 5,050 time points
and 15,050 iterations: the control run 19 to 22 s (two cycles), the transistor read 10 to 14 s,
the replica run about 4 s, the sleep run 1.4 to 1.6 s and the flip run 1.0 to 2.0 s, and each of
the other seven under 1 s. The bisection of T_CLK_FLIP_NS adds eight write runs of 0.66 to 0.72 s
of analysis each at tt (make model-defaults on commit f9f8ff1). Most of the rest is the operating points of the control, read, replica
and sleep runs, each of which needs gmin stepping.

## Cell read current cut to one fifth

In a copy of commit 25046f0 whose tools/model_bench.py divides I_CELL_UA by five, `signoff sim
signoff/sram16x16.toml model --corner ss --out build/fifth-ss` gave:

| figure | clean (ss run above) | current cut |
|---|---|---|
| i_cell_ua | 54.66 | 10.93 |
| split_model_mv / split_spice_mv | 237.2 / 235.1 | 47.4 / 235.1 |
| split_err_pct | 0.89 | 79.8 (model_split missed) |
| t_clk_so_model_ns, t_clk_qle_model_ns | 1.994, 2.189 | 2.093, 2.189 |
| tacc_err_pct | 0.18 | 0.18 (model_read_access met) |

model_split catches the weak cell; model_read_access does not, because QLE still sets Q in the
model (SO plus T_SO_Q_NS at 2.203 ns against QLE plus T_QLE_Q_NS at 2.382 ns).

## March test

`make march` runs March C- (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0) over all 16
words on the model at its tt defaults, 50 MHz, once with a solid background (0000 and FFFF) and once
with a checkerboard (5555 and AAAA on alternate words, and the inverse), 160 reads in all. Run on
commit eeb9158 (the tt parameters of the model bench on 25046f0): 160 passed, 0 failed. tb/seqtb.sh
on the same commit: 779 checks, 0 failures, 0 unknowns. With the RET pin and the tt defaults of
the working tree of 2026-12-25 (commit e50405a with the retention step's changes), `make march`
gave 160 passed, 0 failed, and tb/seqtb.sh 2108 checks, 0 failures, 0 unknowns.

## Supply and temperature

`make model-pvt` runs the model bench at tt process over the specification's supply and temperature
range, each point with its own block runs, prints the table below and draws doc/model_tacc.png. Run
`signoff sim signoff/sram16x16.toml model --corner tt --at vdd=1.08,1.2,1.32 --at temp=-40,27,85 -j 2
--out build/model-repair/pvt` on commit eeb9158 (its working tree differed only in doc/notes), then
tools/model_pvt.py on that folder; model against the extracted column with the schematic periphery:

| VDD (V) | temp (C) | model tacc (ns) | transistor tacc (ns) | error (%) | split, model / transistors (mV) | split error (%) |
|---|---|---|---|---|---|---|
| 1.08 | -40 | 1.907 | 1.901 | +0.32 | 248 / 244 | +1.9 |
| 1.20 | -40 | 1.467 | 1.457 | +0.71 | 286 / 275 | +3.8 |
| 1.32 | -40 | 1.193 | 1.183 | +0.84 | 320 / 307 | +4.3 |
| 1.08 | 27 | 1.883 | 1.877 | +0.35 | 247 / 245 | +0.8 |
| 1.20 | 27 | 1.488 | 1.478 | +0.65 | 283 / 276 | +2.7 |
| 1.32 | 27 | 1.233 | 1.222 | +0.93 | 317 / 305 | +3.9 |
| 1.08 | 85 | 1.877 | 1.872 | +0.29 | 243 / 242 | +0.5 |
| 1.20 | 85 | 1.513 | 1.502 | +0.76 | 278 / 271 | +2.5 |
| 1.32 | 85 | 1.270 | 1.260 | +0.80 | 309 / 299 | +3.6 |

The nine runs took 604 CPU seconds, two at a time. Access time falls by about 0.6 ns over the supply
range. At 1.08 V the cold end is the slowest by 30 ps and at 1.32 V the hot end by 80 ps, the
temperature inversion of low-threshold devices near their lowest supply.

The plot below was drawn from the same sweep on commit d1a611d, with the bench that worked the
replica capacitance back from the control run; it was not redrawn from this run. Its access times
lie within 20 ps of the table above.

![read access over supply and temperature](../model_tacc.png)

## Planted faults

tests/faults/model_trip_delay_prefix.patch scales the control run's trip-to-SAE delay by 1e12 where
the model takes nanoseconds, a slip of the unit prefix in tools/model_bench.py. In a patched copy
of commit 25046f0, `signoff sim signoff/sram16x16.toml model --corner ss --out build/fault-ss` gave
T_TRIP_SAE_NS 79.2, the model's SAE at 81.0 ns and Q at 81.5 ns against 2.378 ns, so tacc_err_pct
3330 and split_err_pct 46800: model_read_access and model_split are both missed. Its [[fault]]
entry in signoff/sram16x16.toml reruns model_read_access at every corner. The patch was moved to
the line of the retention step's model bench; in a patched copy of the working tree of 2026-12-25
(commit 411f1a2 with the retention step's changes) the bench at tt gave T_TRIP_SAE_NS 138.5 and
the model's Q 140.0 ns after CLK against 1.583 ns, so tacc_err_pct 8741 and split_err_pct 88976,
both rows missed.

tests/faults/replica_load_length.patch gives the replica bitline's gate capacitor (xcrbl in
control.sp) L 0.26 um in place of 2.6 um. In a copy of commit d2ed432 with the patch, the model
bench of that commit, which still worked the replica capacitance back from the control run's
RWL-to-trip time, moved at ss as follows:

| figure | clean | patched |
|---|---|---|
| c_rbl_ff | 200.0 | 104.8 |
| v_trip_v | 0.154 | 0.105 |
| t_clk_sae_spice_ns | 1.797 | 1.661 |
| split_spice_mv / split_model_mv | 234.6 / 237.4 | 83.2 / 88.5 |
| tacc_spice_ns | 2.363 | 2.221 |
| tacc_err_pct | 0.04 | 0.16 |

The model followed the fault, so model_read_access stayed met; the present bench was not run on
this patch. The read yield row caught it on the control of d07a8c9: `signoff sim
signoff/sram16x16.toml readyield --corner ss` on a patched copy of commit d07a8c9 gave bits_ok 0,
with a split at SAE of 2.9 mV for the weak cell against the offset, where the clean-clone CI run of
f1cee3d had 110.1 mV.

Since the read sense gate ends the wordline, the patched macro reads the weak cell right: the
readyield bench on a patched copy of commit 35d2b5e gave 2 of 2 at ss and at sf, so read_yield no
longer sees the fault. The split at SAE of a nominal cell does: `signoff sim signoff/sram16x16.toml
read --corner ss --at temp=-40` on a patched copy of commit 3ac8c43 gave split_mv 82.1 and tacc_ns
2.412, against 212.5 mV and 2.556 ns clean. The row read_split (at least the plan's 200 mV, at ss at
both temperature ends, from the read access runs) now holds the [[fault]] entry, which reruns the
read bench at ss on a patched copy.

## Split error after the wordline enable change

With the wordline enable's pull-ups cut from 12 to 8 um (doc/notes/supply_current.md) the model's
split at SAE came out above the transistors' by 6.6 % at ff and 8.0 % at fs (290.9 against 269.4
mV and 261.7 against 245.4 mV), against 2.4 % at most before, and within 2.2 % at tt, ss and sf
(model bench, CI of commit b81ac43). model_split allows 10 %. The transistor read's wordline now
rises later against SAE, which takes more of the split off at the fast corners, where the cell's
current is largest; the model's block runs were not changed to follow it, and the cause was not
traced further than that. With the input registers on gates (doc/notes/input_registers.md) the
split errors are 7.0 % at ff and 8.1 % at fs, and 2.4 % or less at tt, ss and sf (model bench, CI of
commit ff1411f).

## Power-mode currents against the sleep bench

The model's mode currents come from its own block runs (the periphery and one extracted column),
and no row holds them to the whole macro. Against the sleep bench, in the same CI run of commit
ff1411f (currents from VDD, every input low, nA, model / sleep bench):

| corner | standby | light sleep | retention |
|---|---|---|---|
| tt | 57.1 / 57.2 | 14.8 / 14.7 | 9.03 / 8.95 |
| ss | 5.71 / 4.38 | 0.603 / 0.566 | 0.192 / 0.155 |
| ff | 2165 / 2192 | 878 / 872 | 695 / 690 |
| sf | 19.6 / 19.7 | 1.93 / 1.77 | 1.04 / 0.876 |
| fs | 478 / 476 | 192 / 186 | 124 / 119 |

They agree within 5 % at tt, ff and fs. At ss and sf the model is up to 31 % high, on currents of a
few nanoamperes and less, in standby as well as in the sleep modes; the difference was not
traced.
