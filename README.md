# sram16x16

sram16x16 is a 256-bit single-port synchronous SRAM hard macro, 16 words of 16 bits, built from
sg13_lv devices of IHP SG13G2. It holds the sequencer program and trim registers in the
always-on domain of a power-management chip. The 6T array sits on the always-on supply VDD. The
periphery sits on VDDP, which a PMOS header takes from VDD, and powers down in sleep. A write pulls
the 0-side bitline to ground and then couples it below ground through a cap_cmim boost capacitor
(negative-bitline write assist), which gives the small cell its write margin at 1.08 V. In
retention the array's NMOS sources rise from VSS to a rail of their own (VSSA), set by each
column's off footer and clamp, so the cells hold their data with less leakage while the periphery
is off.

```
         REQ            SLEEP_REQ  RETAIN   RST_N
          |                 |         |       |
   +------v-----------------v---------v-------v----------+
   | wake-up sequencer, always-on (VDD), 50 MHz          |
   | rtl/wake_sequencer.sv: CS = REQ and READY           |
   +--+---------------------------------+------+------+--+
      |                                 |      |      |
 CLK CS WE A[3:0] D[15:0]             SLEEP   RET    ISO
    |                                   |      |      |
 +--v------------------------+     +----v------v-+    |     VDD (always-on)
 | control (VDDP)            |     | power header +----|--> VDDP
 | input registers, replica  |     | FEN = NAND   +----|--> FEN (VDD level)
 | bitline, self-timed pulses|     +--------------+    |
 +--+-------+----------------+                         |
    | AR    | PRE_N WEN BOOST SAE SAI DW[15:0] QLE     |
 +--v-----+ |  +==================================+    |
 | row    | +->| 16 columns, drawn and extracted  |    |
 | decoder|    | (layout/column.py, 4.10 x 79 um) |    |
 | NAND-  | WL |  16 bitcells (VDD, VSSA), 6.27um2|    |
 | NOR,   +--->|  footer and clamp: VSSA to VSS   |    |
 | replica|    |  precharge and equaliser         |    |
 | row    |    |  write driver, cap_cmim boost    |    |
 +---^----+    |  sense amplifier (own cell), SAI |    |
     |         +================+=================+    |
     |                          | SO/SOB               |
     | ISO (wordline clamps)    v                      |
     +-------------------- output latches (VDD) <------+---> Q[15:0]
```

The double frame marks the drawn block; the rest of the macro is simulated from its schematic.
The sequencer sits outside the macro in the always-on domain and drives its CS, SLEEP and ISO
pins; the macro's own pins are those of the table under Pins.

## Results

Limits are the specification's. Every figure below comes from extracted columns (the drawn column
and its sense amplifier, extracted with wiring capacitance) with the control block, row decoder,
header and output latches as schematics, unless the table says otherwise. The run named CI is the
`.ci/run` on a clean clone of commit ff1411f, whose circuits, benches and configurations are those
of this revision. It took 43.0 minutes on 8 cores and 261.1 CPU minutes, over the budget of 200,
at 27.2 to 28.2 ms an iteration of the checkerboard (signoff/pending, doc/notes/cpu_time.md). It
ended SIGNOFF PASS on sram16x16 and SIGNOFF OPEN on the column's own configuration.
doc/datasheet.md gives every figure at every corner.

| row | limit | result | netlist | corners | bench, run |
|---|---|---|---|---|---|
| checkerboard_tt | 512 bits | 512 bits | extracted columns | tt | checkerboard, CI |
| checkerboard | 512 bits, every corner | 512 bits at each corner | extracted columns | tt ss ff sf fs | checkerboard, CI |
| read_access | 5 ns or less, ss 1.08 V, -40 and 85 C | 2.618 ns at -40 C, 2.604 ns at 85 C | extracted columns | ss | read, CI |
| read_split (own row) | 200 mV or more, the plan's budget | 217.2 mV at -40 C, 214.5 mV at 85 C | extracted columns | ss | read, CI |
| sa_offset | sigma 12 mV or less | 6.78 mV tt, 6.54 mV ss, 6.52 mV sf, 100 samples (means -0.44, -1.27, -1.20 mV) | extracted amplifier, 25.5 fF bitline | tt ss sf | saoffset, CI |
| boost_level | -200 to -100 mV | -126.2 mV (sf) to -173.4 mV (fs) | extracted column | all five | write, CI |
| access_stress | 1.52 V or less | 1.493 V at fs | extracted column | all five | write, CI |
| write_margin_mean | 50 mV or more | 284.6 mV, 100 samples | extracted column | sf | wmargin, CI |
| write_margin_sigma and goal write_margin_4sigma_mv | mean minus 4 sigma 50 mV or more | sigma 20.3 mV; mean minus 4 sigma 203.2 mV | extracted column | sf | wmargin, CI |
| write_flip (own row) | every sample flips | 100 of 100 | extracted column | sf | wmargin, CI |
| read_margin_mean, _sigma (own rows) | mean minus 4 sigma above 0 | 1.08 V: 181.8 and 13.0 mV (129.7 mV); 1.32 V: 201.4 and 13.4 mV, 100 samples | schematic bitcell | fs | readstab, CI |
| read_yield (own row) | both reads right | 2 of 2 at ss and sf; split at SAE 112.6 and 106.6 mV with the offset held until precharge returns | extracted columns | ss sf | readyield, CI |
| read_yield_offset (own row) | 33 mV or more, the smaller of the offsets at SAE and at SAI's rise | 37.6 mV ss, 38.8 mV sf | extracted columns | ss sf | readyield, CI |
| read_yield_hot, read_yield_offset_hot (own rows) | both reads right, 33 mV or more, with the footers in place | 2 of 2, 34.4 mV, split 119.8 mV | extracted columns | ss 85 C | readyield, CI |
| wake_time | 80 ns or less | 61.46 ns tt, 62.46 ss, 60.98 ff, 61.94 sf, 61.23 fs, from retention | extracted columns | all five | checkerboard under the sequencer, CI |
| wake_retention | 256 bits | 256 bits at each corner, after retention | extracted columns | all five | checkerboard under the sequencer, CI |
| rail_return (own row) | VSSA within 10 mV of VSS 5 ns or less after RET falls | 0.62 ns at ss, 0.33 ns at ff | extracted columns | all five | checkerboard, CI |
| supply_current | 150 uA or less, 50 MHz, every write flipping its word, each Q on a kit sg13g2_inv_1, no wire | 149.39 uA (plan's budget 100 uA not reached) | extracted columns | tt | power, CI |
| sleep_leakage (stretch) | 1 uA or less, taken in retention | 689.7 nA with every input low, 692.5 nA with WE, A and D high | extracted columns | ff | sleep, CI |
| sleep_leakage_aim (own stretch row) | 0.6 uA or less | 689.7 nA, **not met** | extracted columns | ff | sleep, CI |
| sleep_modes (own row) | standby, light sleep and retention each from a settled operating point | 3 of 3 at each corner; VSSA in retention 141.5 (fs) to 243.5 mV (ss) | extracted columns | all five | sleep, CI |
| sleep_inputs_high (own row) | light sleep and retention with WE, A and D high, VDD and pins, within 10 nA of every input low | 2.10 nA at ff (1.34 nA into the pins), 0.011 to 0.91 nA at the other corners | extracted columns | all five | sleep, CI |
| retention_share (own row) | array in retention 65 % or less of light sleep | 64.5 % | extracted column | ff | model bench's column runs, CI |
| retention_hold_mean, _sigma and goal retention_hold_4sigma_mv (own) | mean above 0, mean minus 4 sigma 50 mV or more | mean minus 4 sigma 305.8 mV at sf (smallest), 100 samples a corner | extracted column, schematic cell | all five | holdmargin, CI |
| footer_drop (own row) | 10 mV or less while a cell reads | 5.32 mV at -40 C, 5.96 mV at 85 C | extracted column | ss | column, CI |
| header_off_current, header_wake_ramp (own rows) | 200 nA or less at ff; VDDP ramp 20 ns or less | 188.4 nA; ramp 5.1 (ff) to 11.6 ns (ss) | schematic header | ff; all five | header, CI |
| column_write_read (column) | 4 bits | 4 at every corner; open, since the bench's control, decoder, header and latch have no layout | extracted column | all five | column, CI |
| model_read_access | 10 % or less | 0.05 % to 0.35 % | model against the extracted column | all five | model, CI |
| model_split (own row) | 10 % or less | 0.67 % to 8.10 % | model against the extracted column | all five | model, CI |
| sequencer_bench | no failed check | 0 of 2108 checks | RTL and model | none (Icarus) | seqtb, CI |
| sequencer_reset | no unknown output after reset | 0 | RTL and model | none (Icarus) | seqtb, CI |
| sequencer_slack_slow | 0 ns or more, 5 % derate | 0.440 ns (hold; setup 7.419 ns) | routed layout | slow library | seqflow, CI |
| sequencer_slack_fast | 0 ns or more, 5 % derate | 0.157 ns (hold; setup 7.640 ns) | routed layout | fast library | seqflow, CI |
| sequencer_route | 0 | 0 | routed layout | | seqflow, CI |
| sequencer_routed_bench, _reset (own rows) | no failed check, no unknown output | 0 and 0, zero delay | routed netlist | none (Icarus) | seqflow, CI |

The checkerboard runs under the wake-up sequencer (rtl/wake_sequencer.sv), which runs in Icarus
inside ngspice and drives SLEEP, ISO, RET and CS through kit buffers: it writes the checkerboard to
all 16 words, reads them, writes the inverse, powers down in retention with VDDP bled to 0 V and
VSSA pushed above its settled level by a bench source, wakes and reads all 16 words, so the wake
rows come from the same run (doc/notes/checkerboard_sequencer.md, doc/notes/retention.md). Every macro bench starts from an operating
point that holds the array's contents and checks it before its first edge; `make starts` runs the
checkerboard at every corner from the checkerboard and from its inverse (doc/notes/bench_start.md).
The planted faults are caught in the same run: the boost footer fault by boost_level, the array
footer's gate on VSSA by footer_drop, the replica load fault by read_split, the sequencer fault by
sequencer_bench, the model's unit slip by model_read_access, and the missing bitline via by LVS in
the column's configuration.

signoff labels these runs 'on the schematic' in its table because the blocks other than the column
and the amplifier, and the kit's sg13g2_inv_1 output loads, have no layout. The benches that run a
child of the column alone run it as a schematic: readstab (one bitcell). The crossings of the specification's range (`make crossings`) are recorded in
doc/notes/crossings.md, the CPU time of every bench in doc/notes/cpu_time.md, and what is not met
or not built, with reasons, in signoff/pending.

## The drawn column

layout/column.py draws one column from the kit's PCells (SG13_dev) and plain wires, with the
placement and via helpers of layout/drawing.py, and writes build/gds/column.gds,
build/gds/sense_amp.gds (the amplifier cell that the column places) and build/gds/column_array.gds,
three columns abutted with the middle one mirrored (`make layout`). From the bottom: the sense
amplifier, the write driver with its cap_cmim boost capacitor, the precharge and equaliser, the
array rail's footer and clamp, then sixteen bitcells in mirrored pairs that share their contacts,
with a row of well and substrate taps between rows 7 and 8. Bitlines run on Metal2, wordlines and
the shared control lines on Metal3, DW, WEN and BOOST leave the column on Metal4 tracks of their
own, and the boost capacitor's top plate is on TopMetal1. Columns abut alternately mirrored, so
every rail and shared line meets its neighbour's (doc/notes/column_abutment.md). Every port is
labelled in the top cell in the order of cells/column.sp.

| figure | value |
|---|---|
| bitcell | 4.10 x 1.53 um, 6.27 um2, ordinary rules |
| column | 4.10 x 78.94 um |
| DRC (kit deck), LVS, extraction | 0 errors; column 138 devices and 31 ports, three abutted columns 414 devices and 45 ports, amplifier 11 devices, all matched; 123.1 fF of wiring (column) |
| bitline, amplifier isolated | 25.76 fF (BL) and 25.35 fF (BLB) at tt (column_loads bench, extracted) |
| boost capacitor | 1.67 x 1.67 um, 4.45 fF, TopMetal1 1.23 um inside each edge |
| footer and clamp | 5 um and 0.3 um at L 0.13 um; VSSA 5.32 and 5.96 mV at the column's pin while a cell reads at ss -40 and 85 C (column bench, row footer_drop, CI) |
| column_write_read | 4 at every corner, read on Q with the macro's control, decoder and output latch; pending, since those blocks have no layout (doc/notes/column_bench_ss.md) |
| amplifier offset with no mismatch | -0.78 mV at tt with SAE brought in symmetrically (-5.5 mV before; doc/notes/column_abutment.md) |

Sizes are printed by `make layout`. DRC, LVS and wiring come from `signoff run
signoff/column.toml` in the CI run, the bitline from the column_loads bench on the extracted column
(working tree of 2026-12-25), the footer's drop from the column bench in the CI run, and the offset
from the saoffset bench's nominal sample on the extracted amplifier (working tree of 2026-12-25).

The cell stays above the 6 um2 budget because each PCell device has diffusion and contacts of its
own: the pull-down and the access device cannot share a contact (their widths differ, and the
narrower device's gate would then sit 0.04 um from the wider diffusion), and the cross-coupling is
made in Metal1 and poly, which sets the width. The amplifier's latch and restoring pairs are 2.0 x
0.3 um each, drawn as two 1.0 um fingers a device in the order ABBA, in one orientation, with
shorted dummies at both ends; the isolation devices are stacked in one orientation, and the tail
sits midway between the SN and SNB tracks with SAE brought in through a symmetric poly ring.

Run as: `signoff run signoff/column.toml` (DRC, LVS, extraction, column_write_read at five
corners and the planted layout fault). `make layout-png` redraws doc/column.png.

![drawn column upright, with close-ups of the sense amplifier and a bitcell pair](doc/column.png)

Rows not met yet, and the parts not built yet, are listed in signoff/pending with their reasons.

![checkerboard bench at tt](doc/checkerboard.png)

A few cycles of the checkerboard bench at tt on the schematic columns of commit aedf4e2: writes to words 14 and 15, then
reads of words 0 and 1 (column 0, wordline 0, the sense enable and Q0). The plot is generated by
tools/plot_checkerboard.py from that run's waves.txt (`make checkerboard`).

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| CLK | input | VDDP | rising edge starts a cycle |
| CS | input | VDDP | cycle enable |
| WE | input | VDDP | 1 write, 0 read |
| A0..A3 | input | VDDP | word address |
| D0..D15 | input | VDDP | write data |
| Q0..Q15 | output | VDD | read data, held until the next read and through power-down |
| SLEEP | input | VDD | 1 turns the header off |
| ISO | input | VDD | 1 clamps the wordlines, blocks cycles, resets the control block and holds Q |
| RET | input | VDD | 1 with SLEEP 1 turns the array's footers off (retention); never 1 while ISO is 0 |
| VDD, VSS | supply | | 1.08 to 1.32 V, -40 to 85 C |

A cycle starts at a rising CLK edge where CS is high and ISO is low. Everything after the edge is
self-timed from a replica row and a replica bitline, so the CLK high time does not matter. Power
down is entered by raising ISO, then SLEEP, and left in the reverse order, one 50 MHz clock edge
apart; ISO must stay high until VDDP has had a full clock period to settle. In retention RET rises
an edge after SLEEP and falls with it, so the array's sources (VSSA) are back on VSS a period
before ISO falls (doc/notes/retention.md). CS, WE, A and D may sit at either level while the
periphery is off, since each reaches transistor gates only (doc/notes/input_registers.md).

## Design files

| path | contents |
|---|---|
| layout/ | the column's layout script, its placement and via helpers (drawing.py) and the script of its picture |
| cells/ | one SPICE subcircuit a block: bitcell, array_rail, replica_cell, precharge, write_driver, sense_amp, column, column_array (three abutted columns, for DRC and LVS of the junctions), row_decoder, control, output_latch, power_header, and the macro sram16x16; gates.sp holds the logic gates of the control block and the decoder |
| benches/ | ngspice testbenches; the macro benches (checkerboard, read, power, energy, sleep, readyield) are generated by tools/macro_bench.py |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| model/ | real-number SystemVerilog model of the macro, its generated tt parameters and a March C- bench (doc/notes/model.md) |
| tools/ | bench generators, the model bench and plot scripts, with tests in tests/ |
| rtl/ | the wake-up sequencer (doc/notes/sequencer.md) |
| tb/ | the sequencer's testbench around the macro's model, and its run script |
| flow/ | the sequencer's stock OpenROAD flow: script, configuration and constraints |
| doc/ | design review table, design notes and attempt records |

cells/gates.sp is not a cell of the sign-off configuration. control.sp and row_decoder.sp include
it, and signoff reads a cell file's own includes into that cell's schematic, so both blocks take
their gates from the one file.

## Building and checking

The project needs ngspice 45, Python 3 with the packages in requirements.txt and the klayout
module, KLayout itself for the picture, the IHP SG13G2 PDK under `PDK_ROOT`, Icarus Verilog 13
with ngspice's d_cosim library for Icarus (ivlng) for the checkerboard under the sequencer, Yosys and OpenROAD with the
stock OpenROAD flow under `FLOW_HOME` for the sequencer, and `signoff`, the sign-off command
installed on the machine. The last line that
`signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the pending list, signoff/pending.

On a fresh machine, from the project's root:

    python3 -m pip install -r requirements.txt && make checkerboard   # main job: whole macro at tt, doc/checkerboard.png
    python3 -m pip install -r requirements.txt && make check          # tests, then signoff run signoff/sram16x16.toml

`make check` runs the tests, builds the layout (`make layout`), then `signoff run` on every
configuration in signoff/ (signoff/sram16x16.toml for the macro, signoff/column.toml for the drawn
column). `.ci/run` installs what it uses and runs those steps itself, and fails unless each verdict is SIGNOFF
PASS or SIGNOFF OPEN and checkerboard_tt is met. One bench at one corner runs with
`make sim BENCH=write CORNER=sf`, and `make crossings` runs each block's shortest bench at the
crossings of the range that the locked corners leave out (doc/notes/crossings.md). The model's
records too long for CI are make targets: `make march` (March C- on the model) and `make model-pvt`
(model and transistor read access over supply and temperature, doc/model_tacc.png), and `make
model-write-cut` (a write with its wordline cut before and after the cell flips, on the extracted
column and in the model), with results in doc/notes/model.md. `make wake-light` runs the
checkerboard with its power-down in light sleep rather than retention, at one corner
(doc/notes/retention.md), and `make sleep-cs-high` the sleep bench with CS high as well as WE, A
and D in its power-down modes, at every corner (doc/notes/input_registers.md). After `make check`, `make datasheet RUN="..."` writes the datasheet's electrical
table and its plots (doc/read.png, boost.png, wmargin.png, wake.png) from that run's folders in
build/signoff, and refuses a run whose input files differ from the tree.
