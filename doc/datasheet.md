# sram16x16 datasheet

sram16x16 is a 256-bit single-port synchronous SRAM hard macro, 16 words of 16 bits, on sg13_lv
devices of IHP SG13G2. It is placed in the always-on domain of a power-management chip, where it
holds the sequencer program and trim registers. The 6T array stays on the always-on supply VDD.
The periphery sits on VDDP, which a PMOS header takes from VDD, and is switched off in power-down.
Writes use a negative-bitline assist: the write driver pulls the 0-side bitline to ground and then
couples it below ground through a cap_cmim boost capacitor, which gives the 6.27 um2 cell its write
margin at 1.08 V. Reads are self-timed from a replica row and a replica bitline, and Q holds the
last word read until the next read and through power-down. In retention the array's NMOS sources
rise from VSS to VSSA, set by each column's off footer and clamp, and the cells keep their data
with less leakage.

The range is 1.08 to 1.32 V and -40 to 85 C. Every figure below names its run and says whether
it comes from the model, the schematic or an extracted layout. The run named CI is the `.ci/run`
on a clean clone named in the electrical table.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| CLK | input | VDDP | rising edge starts a cycle |
| CS | input | VDDP | cycle enable, sampled at CLK |
| WE | input | VDDP | 1 write, 0 read, sampled at CLK |
| A0..A3 | input | VDDP | word address, sampled at CLK |
| D0..D15 | input | VDDP | write data, sampled at CLK |
| Q0..Q15 | output | VDD | read data, held until the next read and through power-down |
| SLEEP | input | VDD | 1 turns the header off |
| ISO | input | VDD | 1 clamps the wordlines, blocks cycles, resets the control block and holds Q |
| RET | input | VDD | 1 with SLEEP 1 turns the array's footers off (retention); never 1 while ISO is 0 |
| VDD, VSS | supply | | 1.08 to 1.32 V |

SLEEP and ISO come from the wake-up sequencer (rtl/wake_sequencer.sv), which also gates CS.

## Cycle

A cycle starts at a rising CLK edge where CS is high and ISO is low. The inputs are registered at
that edge, and everything after it is timed by the replica row and bitline, so the CLK high time
does not matter. In a read the selected wordline rises, the cells pull one bitline of each column
down, and the sense amplifiers fire when the replica bitline crosses its trip point. The amplifiers
then isolate themselves from the bitlines, the wordline falls, the output latches take the word,
and precharge returns. In a write the amplifiers stay isolated, the write drivers pull the 0-side
bitlines to ground, and once they are near ground the boost capacitor's plate falls and takes the
bitline below ground until the wordline falls.

```
            ____      ____________________________
 CLK   ____|    |____|
       __ ________ ___________________________________
 CS WE __X________X___________________________________
 A D      |<-tsu->|<-th->
                 _______
 WL    _________|       |______________________________
                     _____
 SAE   _____________|     |____________________________
       _________________ _____________________________
 Q     _________________X_____________________________
      |<----- tacc ----->|
```

| parameter | value | condition and source |
|---|---|---|
| read access tacc, CLK to Q | 2.618 ns at -40 C, 2.604 ns at 85 C | ss, 1.08 V; read bench, extracted columns, CI |
| read access tacc, every corner | see the model section | model bench, transistor read on the extracted column |
| internal cycle, CLK to the end of precharge | 4.74 ns | ss, 1.08 V, -40 C; control bench, schematic control and column, `signoff sim` of commit e3a2302 (doc/notes/read_timing.md) |
| cycle time run at every corner | 10 ns (100 MHz) | checkerboard bench, 512 bits at each corner, CI |
| bitline split at SAE | 217.2 mV at -40 C and 214.5 mV at 85 C at ss (read bench, extracted columns, CI, row read_split); 222 mV at sf, 271 to 303 mV at tt, ff and fs (control bench, schematic column, commit e3a2302, doc/notes/read_timing.md) | |
| setup and hold of CS, WE, A, D | not characterised | every bench changes the inputs half a period from the edge (5 ns in the checkerboard at 100 MHz) |

Setup and hold times have no bench of their own, so only the benches' 5 ns is shown to work.

![read of word 5 at ss, -40 C](read.png)

The plot shows the read bench's read of word 5 at ss, 1.08 V and -40 C, on column 0: the clock,
the wordline, the two bitlines splitting until SAE, and Q0 (CI run, extracted columns).

## Power-down and wake-up

| step | SLEEP | ISO | RET | READY | state |
|---|---|---|---|---|---|
| active | 0 | 0 | 0 | 1 | cycles run |
| drain | 0 | 0 | 0 | 0 | no new cycle, the last one ends |
| isolate (standby) | 0 | 1 | 0 | 0 | wordlines clamped, control block reset, Q held |
| sleep | 1 | 1 | 0 | 0 | header off, VDDP falls, array and Q keep their data on VDD |
| retention (RETAIN high) | 1 | 1 | 1 | 0 | footers off as well, the array's sources rise to VSSA |
| wake | 0 | 1 | 0 | 0 | header and footers on, VDDP ramps up for one clock period, clamps still hold |
| active | 0 | 0 | 0 | 1 | the first cycle may start |

The sequencer moves one step at each CLK edge. A request to sleep lowers READY at the next edge,
raises ISO one edge later and SLEEP one edge after that, so no cycle is in flight when ISO rises.
When the request falls, SLEEP falls at the next edge, and ISO falls and READY rises one edge later,
after VDDP has had a full clock period. The macro's CS is the user's request AND READY, so a request
made while READY is low waits for the first edge at which READY is high. After the sequencer's
reset the outputs are SLEEP 0, ISO 1, RET 0 and READY 0. ISO falls and READY rises at the second
edge after the reset, so the first cycle is taken at the third.

With the sequencer's static input RETAIN high, RET rises one edge after SLEEP and falls at the
edge where SLEEP falls, so VSSA is back at VSS a full period before ISO falls. With RETAIN low the
power-down is a light sleep, with the array at full VDD.

```
 sleep request  ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________
 CLK edges        e0     e1     e2          ...     w0     w1     w2
 READY          ‾‾‾‾‾‾‾\______________________________________/‾‾‾‾‾‾‾‾‾‾‾
 ISO            ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________
 SLEEP          _____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________
 VDDP           ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
 first read                                                          ^ w2
```

The first read is taken at the second edge after the first edge that sees the request fall, so
Q is correct at most three clock periods plus tacc after the request.

The power-down and wake-up are the tail of the checkerboard bench, which runs the macro with the
sequencer co-simulated in Icarus inside ngspice, its outputs reaching the macro's pins through kit
buffers on VDD. After the checkerboard's writes and reads the bench writes the inverse to all 16
words, the last write at the last ready edge before power-down. The power-down is retention
(RETAIN high). VDDP is bled to 0 V during sleep, and while RET is high a bench source pulls VSSA
towards 300 mV through 5 kohm, above the settled level of every corner, since the array's own
leakage would take microseconds to seconds to raise it (doc/notes/retention.md). The wake request
falls 0.2 ns after an edge, the worst phase. The first read's request is held from half a period
before READY rises. All 16 words are then read back (doc/notes/checkerboard_sequencer.md).

| corner | wake request to correct Q | bits retained | VSSA when RET falls | RET falling to VSSA within 10 mV |
|---|---|---|---|---|
| tt, 1.20 V, 27 C | 61.46 ns | 256 of 256 | 298.1 mV | 0.43 ns |
| ss, 1.08 V, -40 C | 62.46 ns | 256 of 256 | 298.9 mV | 0.62 ns |
| ff, 1.32 V, 85 C | 60.98 ns | 256 of 256 | 288.1 mV | 0.33 ns |
| sf, 1.08 V, -40 C | 61.94 ns | 256 of 256 | 299.1 mV | 0.51 ns |
| fs, 1.32 V, 85 C | 61.23 ns | 256 of 256 | 292.8 mV | 0.39 ns |

Checkerboard bench, extracted columns, CI. From light sleep (`make wake-light`, the same bench
with RETAIN low) the macro woke at tt in 61.46 ns with 256 of 256 bits (working tree of 2026-12-25,
before the wordline enable's pull-ups were cut to 8 um). The sequencer's own testbench (RTL with the
model) and its routed netlist are in doc/notes/sequencer.md.

CS, WE, A0..A3 and D0..D15 may sit at either level while the periphery is off. Each reaches
transistor gates only, so a pin held high draws gate leakage and leaves VDDP where it settles
(doc/notes/input_registers.md). The sequencer holds CS low in power-down, and the row
sleep_inputs_high holds the current with WE, A and D high to within 10 nA of that with every input
low, in light sleep and retention at every corner:

| corner | light sleep, inputs low / WE, A and D high | retention, inputs low / WE, A and D high | into the pins, retention | CS high as well, retention |
|---|---|---|---|---|
| tt | 14.7 / 14.8 nA | 8.95 / 9.10 nA | 0.138 nA | 9.12 nA |
| ss | 0.566 / 0.577 nA | 0.155 / 0.166 nA | 0.011 nA | 0.168 nA |
| ff | 872.0 / 875.1 nA | 689.7 / 692.5 nA | 1.34 nA | 692.6 nA |
| sf | 1.77 / 1.79 nA | 0.876 / 0.902 nA | 0.028 nA | 0.907 nA |
| fs | 186 / 187 nA | 119 / 119 nA | 0.68 nA | 119 nA |

Currents from VDD, and with the inputs high from VDD and the pins together (sleep bench, extracted
columns, CI; CS high as well from `make sleep-cs-high` on commit ff1411f). With the inputs high the
bench lets VDDP go from the level at which it settled with them low, and VDDP stays within 0.01 mV
of it.

### Power modes

| mode | pins | tt, 1.20 V, 27 C | ff, 1.32 V, 85 C | wake to first correct Q |
|---|---|---|---|---|
| active, 50 MHz, alternating reads and writes, each Q on a kit sg13g2_inv_1, no wire | cycles run | 149.39 uA (power bench, CI) | 180.1 uA (power bench, `signoff sim` on commit ff1411f) | |
| standby | ISO 1, SLEEP 0 | 57.2 nA | 2192 nA | ISO falls at the next edge after the request falls, a period earlier than from sleep (RTL) |
| light sleep | ISO 1, SLEEP 1, RET 0 | 14.7 nA | 872 nA | 61.46 ns at tt (`make wake-light`) |
| retention | ISO 1, SLEEP 1, RET 1 | 8.95 nA | 690 nA | 61.46 ns at tt, 60.98 ns at ff (checkerboard) |

A heavier load on Q draws more in the active mode, since every read turns Q. Currents from VDD with
no cycle running come from the sleep bench, which takes each mode from an operating point of the
whole macro with VDDP and VSSA at their settled levels, every input low, and the current from a
transient (extracted columns, CI). The inputs may sit high as well (table above). The settled
levels at every corner:

| corner | standby | light sleep | retention | VDDP in light sleep | VSSA in retention | hold margin in retention, mean / sigma / mean - 4 sigma |
|---|---|---|---|---|---|---|
| tt | 57.2 nA | 14.7 nA | 8.95 nA | 51 mV | 154.0 mV | 428.0 / 7.60 / 397.6 mV |
| ss | 4.38 nA | 0.566 nA | 0.155 nA | 360 mV | 243.5 mV | 367.2 / 9.56 / 329.0 mV |
| ff | 2192 nA | 872 nA | 690 nA | 46 mV | 183.9 mV | 412.2 / 8.17 / 379.5 mV |
| sf | 19.7 nA | 1.77 nA | 0.876 nA | 197 mV | 229.0 mV | 352.3 / 11.63 / 305.8 mV |
| fs | 476 nA | 186 nA | 119 nA | 44 mV | 141.5 mV | 434.1 / 8.21 / 401.2 mV |

The hold margin is the holdmargin bench's static noise margin of one bitcell with mismatch, wordline
low, at the corner's VDD less the settled VSSA that the same deck finds on one extracted column, 100
samples (mV, CI). In retention the array draws 64.5 % of its light-sleep current at ff
(model bench's column runs, row retention_share, limit 65 %); the rest of the retention current at
ff is the periphery on VDD, 188 nA of it the header's off-current (header bench).

![retention and wake-up at ss](wake.png)

## Electrical characteristics

The table is written from the sign-off run's own tables by tools/datasheet_table.py, which also
checks that every input file of the run is unchanged in this tree. Each cell gives the value at
that corner, or the range of the values at that corner where a bench measures more than one
(two writes, two temperatures or two supplies). The logic rows have no transistor corner and
are listed under tt.

<!-- electrical table: written by tools/datasheet_table.py -->
From the sign-off run CI of commit ff1411f (clean-clone .ci/run) (spec/table.md and spec/values.csv of build/signoff), written by tools/datasheet_table.py.

Configuration sram16x16, verdict PASS. Other figures: write_margin_4sigma_mv 203.2, read_margin_4sigma_mv 129.7, retention_hold_4sigma_mv 321.9.

| row | limit | unit | tt | ss | ff | sf | fs | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| checkerboard_tt | at least 512, at most 512 | bits | 512 |  |  |  |  | extracted columns | met |
| checkerboard | at least 512, at most 512 | bits | 512 | 512 | 512 | 512 | 512 | extracted columns | met |
| read_access | at most 5 | ns |  | 2.604 to 2.618 |  |  |  | extracted columns | met |
| sa_offset | at most 12 | mV | 6.778 | 6.538 |  | 6.524 |  | extracted amplifier | met |
| boost_level | at least -200, at most -100 | mV | -148.8 to -148.6 | -139.1 to -138.3 | -156.5 to -156.4 | -126.2 to -125.9 | -173.4 to -173.3 | extracted column | met |
| access_stress | at most 1.52 | V | 1.349 | 1.218 to 1.219 | 1.476 | 1.206 | 1.493 | extracted column | met |
| write_margin_mean | at least 50 | mV |  |  |  | 284.6 |  | extracted column | met |
| write_margin_sigma | no limit | mV |  |  |  | 20.35 |  | extracted column | measured (stretch) |
| wake_time | at most 80 | ns | 61.46 | 62.46 | 60.98 | 61.94 | 61.23 | extracted columns | met |
| wake_retention | at least 256, at most 256 | bits | 256 | 256 | 256 | 256 | 256 | extracted columns | met |
| sleep_leakage | at most 1 | uA |  |  | 0.6897 |  |  | extracted columns | met (stretch) |
| supply_current | at most 150 | uA | 149.4 |  |  |  |  | extracted columns | met |
| model_read_access | at most 10 | % | 0.157 | 0.04926 | 0.3495 | 0.08251 | 0.182 | model against extracted column | met |
| sequencer_bench | at most 0 |  | 0 |  |  |  |  | RTL and model | met |
| sequencer_reset | at most 0 |  | 0 |  |  |  |  | RTL | met |
| sequencer_slack_slow | at least 0 | ns | 0.44 |  |  |  |  | routed gate level | met |
| sequencer_slack_fast | at least 0 | ns | 0.157 |  |  |  |  | routed gate level | met |
| sequencer_route | at most 0 |  | 0 |  |  |  |  | routed gate level | met |
| write_flip | at least 1 |  |  |  |  | 1 |  | extracted column | met |
| read_margin_mean | at least 0 | mV |  |  |  |  | 181.8 to 201.4 | schematic bitcell | met |
| read_margin_sigma | no limit | mV |  |  |  |  | 13.03 to 13.37 | schematic bitcell | measured (stretch) |
| read_yield | at least 2, at most 2 | bits |  | 2 |  | 2 |  | extracted columns | met |
| read_yield_offset | at least 33 | mV |  | 37.59 |  | 38.84 |  | extracted columns | met |
| read_split | at least 200 | mV |  | 214.5 to 217.4 |  |  |  | extracted columns | met |
| model_split | at most 10 | % | 2.36 | 0.9579 | 7.034 | 0.6699 | 8.103 | model against extracted column | met |
| sequencer_routed_bench | at most 0 |  | 0 |  |  |  |  | routed gate level | met |
| sequencer_routed_reset | at most 0 |  | 0 |  |  |  |  | routed gate level | met |
| sleep_modes | at least 3, at most 3 | modes | 3 | 3 | 3 | 3 | 3 | extracted columns | met |
| sleep_inputs_high | at most 10 | nA | 0.1516 | 0.01115 | 2.102 | 0.03378 | 0.9088 | extracted columns | met |
| retention_share | at most 65 | % |  |  | 64.5 |  |  | model against extracted column | met |
| sleep_leakage_aim | at most 0.6 | uA |  |  | 0.6897 |  |  | extracted columns | missed (stretch) |
| retention_hold_mean | at least 0 | mV | 428 | 367.2 | 412.2 | 352.3 | 434.1 | extracted column, schematic cell | met |
| retention_hold_sigma | no limit | mV | 7.6 | 9.56 | 8.174 | 11.63 | 8.215 | extracted column, schematic cell | measured (stretch) |
| footer_drop | at most 10 | mV |  | 5.321 to 5.964 |  |  |  | extracted column | met |
| rail_return | at most 5 | ns | 0.4316 | 0.6227 | 0.3307 | 0.5139 | 0.3874 | extracted columns | met |
| header_off_current | at most 200 | nA |  |  | 188.4 |  |  | schematic header | met |
| header_wake_ramp | at most 20 | ns | 7.095 | 11.6 | 5.129 | 9.615 | 5.937 | schematic header | met |
| read_yield_hot | at least 2, at most 2 | bits |  | 2 |  |  |  | extracted columns | met |
| read_yield_offset_hot | at least 33 | mV |  | 34.41 |  |  |  | extracted columns | met |

Configuration column, verdict OPEN. Other figures: sense_amp.area_um2 77.46, column.area_um2 378.9, column_array.area_um2 1032, sense_amp.wiring_fF 17.36, column.wiring_fF 123.1, column_array.wiring_fF 358.7.

| row | limit | unit | tt | ss | ff | sf | fs | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| column_write_read | at least 4, at most 4 |  | 4 | 4 | 4 | 4 | 4 | extracted column | met on the schematic |
<!-- end of electrical table -->

| corner | process | VDD | temperature | passives |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss | ss | 1.08 V | -40 C | wcs |
| ff | ff | 1.32 V | 85 C | bcs |
| sf | sf | 1.08 V | -40 C | cap bcs |
| fs | fs | 1.32 V | 85 C | cap wcs |

## Mismatch

Mismatch runs use the kit's mismatch models with fixed seeds, 100 samples each.

| figure | corner | mean | sigma | mean - 4 sigma | run |
|---|---|---|---|---|---|
| write margin with assist | sf, 1.08 V, -40 C | 284.6 mV | 20.3 mV | 203.2 mV (limit 50) | wmargin, extracted column, CI |
| static read noise margin | fs, 1.08 V, 85 C | 181.8 mV | 13.0 mV | 129.7 mV | readstab, schematic bitcell, CI |
| static read noise margin | fs, 1.32 V, 85 C | 201.4 mV | 13.4 mV | 147.9 mV | readstab, schematic bitcell, CI |
| sense-amplifier offset | tt | -0.44 mV | 6.78 mV (limit 12) | | saoffset, extracted amplifier with the control's sense gates, CI |
| sense-amplifier offset | ss | -1.27 mV | 6.54 mV | | saoffset, extracted amplifier with the control's sense gates, CI |
| sense-amplifier offset | sf | -1.20 mV | 6.52 mV | | saoffset, extracted amplifier with the control's sense gates, CI |
| hold margin in retention | every corner | see Power modes | | | holdmargin, extracted column and schematic cell, CI |

Every one of the 100 write-margin samples flips within its wordline pulse (write_flip). A cell
4 sigma weak in read current is read right against an offset of the amplifier's mean plus 4 sigma
held from SAE until precharge returns (37.6 mV at ss and 38.8 mV at sf at -40 C,
34.4 mV at ss 85 C, against the 33 mV that the row holds; the redrawn amplifier's mean plus 4
sigma is 27.4 mV at ss and 27.3 mV at sf) with the control's own SAE, SAI and QLE
timing and the footers in place, with 112.6, 106.6 and 119.8 mV of split
at SAE (readyield bench, extracted columns, CI).

![write margin distribution](wmargin.png)

## Power

| figure | value | condition and source |
|---|---|---|
| supply current, 50 MHz, alternating reads and writes, every write flipping its word | 149.39 uA (limit 150) | tt, each Q on a kit sg13g2_inv_1 with no wire; power bench, extracted columns, CI |
| energy per read | 2.97 pJ (control 1.56, column periphery 0.94, latches 0.28, decoder 0.19) | tt; energy bench, extracted columns, ngspice on the deck of commit e3a2302 with the options of e271f66 (doc/notes/flipping_writes.md) |
| energy per write | 4.04 pJ (column periphery 1.87, control 1.84, decoder 0.25, array 0.08) | the same run |
| current between cycles | 0.70 uA | the same run |
| supply current in retention | 689.7 nA with every input low, 692.5 nA with WE, A and D high (stretch limit 1 uA, met; aim 0.6 uA, not met) | ff, 1.32 V, 85 C; sleep bench, extracted columns, CI |

The energy figures are of the column before it was drawn for abutment. In retention the header's own
off-current is 188 nA at ff (header bench, schematic, CI), and the other modes are under Power modes.

## Write assist

![boosted bitline at every corner](boost.png)

The boosted level stays inside the -100 to -200 mV window at every corner, from -126.2 mV at sf
to -173.4 mV at fs, and the access device sees at most 1.493 V (fs) against 1.52 V (write
bench, extracted column, CI).

## The drawn column

| figure | value |
|---|---|
| bitcell | 4.10 x 1.53 um, 6.27 um2, ordinary rules (drawn, `make layout`) |
| column (16 cells, precharge, write driver with boost, sense amplifier, footer and clamp) | 4.10 x 78.94 um (drawn, `make layout`), abutted alternately mirrored |
| DRC, LVS | 0 errors, match, on the column and on three abutted columns (column configuration, CI) |
| bitline capacitance, amplifier isolated | 25.76 fF (BL) and 25.35 fF (BLB) at tt (column_loads bench, extracted, working tree of 2026-12-25) |
| boost capacitor | cap_cmim 1.67 x 1.67 um, 4.45 fF (drawn; 1.5 fF/um2 and 40 aF/um of edge) |
| footer and clamp | 5 um and 0.3 um at L 0.13 um; VSSA 5.32 and 5.96 mV at the column's pin while a cell reads, ss -40 and 85 C (column bench, extracted, CI, limit 10 mV) |

![drawn column](column.png)

## Model

model/sram16x16.sv is a real-number SystemVerilog model of the macro with the ports above. Its read
is built from the circuit's own steps: the replica bitline falls with the current of its sixteen
replica cells until it trips and fires SAE, the selected bitline splits as the cell current times
the time since its wordline over the bitline capacitance, the amplifier decides in tau ln(swing /
split), and Q follows the later of the amplifier and the output latch enable. Writes reach the
boosted level of the coupling formula less the written cell's drain, and a write is lost if the
wordline falls before the cell has flipped. VDDP falls in sleep and ramps up through the header on
wake. A cycle started with VDDP below 90 % of VDD, a cycle cut by
ISO, or SLEEP with ISO low makes the data unknown. doc/notes/model.md gives every equation and
where each parameter comes from.

The model bench measures the read parameters by block runs on the macro's own netlists at each
corner (extracted column and amplifier, schematic control, decoder, latch and header), runs a read
in Icarus with them, and compares it with one transistor read cycle of the extracted column with
the schematic periphery. The access times of this comparison are those of one column with the
other fifteen as line charge, so they are shorter than the read bench's whole macro at ss.

| corner | model tacc | transistor tacc | error | split at SAE, model / transistors |
|---|---|---|---|---|
| tt | 1.595 ns | 1.593 ns | +0.16 % | 253.2 / 247.4 mV |
| ss | 2.559 ns | 2.558 ns | +0.05 % | 212.8 / 214.8 mV |
| ff | 1.134 ns | 1.130 ns | +0.35 % | 261.9 / 244.7 mV |
| sf | 2.050 ns | 2.048 ns | +0.08 % | 209.6 / 208.2 mV |
| fs | 1.376 ns | 1.374 ns | +0.18 % | 290.8 / 269.0 mV |

Model bench, model against the extracted column with the schematic periphery, CI. The rows
model_read_access and model_split allow 10 % each. At every corner the output latch enable, not
the amplifier, sets the time of Q, so the access time checks the replica loop and the latch more
than the split, which model_split holds on its own: the model's split is within 8.1 %
of the transistors' at every corner. The model also carries RET, VSSA and the current of each
power mode, from the model bench's own block runs, within 5 % of the sleep bench's at tt, ff and fs
and within 31 % at the cold corners, where the currents are below 20 nA (doc/notes/model.md).

![read access over supply and temperature, model against transistors](model_tacc.png)

The long records use the model. March C- over all 16 words, with a solid and a checkerboard data
background, passes 160 of 160 reads (`make march`, model at its tt parameters, commit d2ed432), and
read access over the supply and temperature range of the specification is 1.18 to 1.89 ns at tt
process with errors of 0.05 to 0.26 % against the transistors (`make model-pvt`, commit d1a611d).

## Not met or not built

Every limit of the specification is met at every corner, the stretch limit on leakage in
power-down included with the inputs at either level, and one row of the column's own
configuration stays open. signoff/pending
lists what is not met, with reasons.

| item | state | reason |
|---|---|---|
| sleep_leakage_aim (own stretch row) | 690 nA in retention at ff against the aim of 0.6 uA (sleep bench, extracted columns, CI) | in retention the periphery on VDD draws about as much as the array; the header alone leaks 188 nA |
| header on-resistance | 15.0 ohm at ss 85 C against the plan's 10 ohm (header bench, schematic) | no single header size meets both 0.2 uA off at ff and 10 ohm; the droop at each corner's measured peak current stays within 60 mV (doc/notes/header_size.md) |
| footer drop at ff 1.32 V 85 C | 10.6 mV against the 10 mV that the row holds at ss (`make crossings`, commit ff1411f) | the cell reads with about twice its ss current there, and the split at SAE is 243 mV or more (doc/notes/crossings.md) |
| split at SAE at sf 1.08 V 85 C | 195.2 mV against the plan's 200 mV that read_split holds at ss (column bench, `make crossings`, commit ff1411f) | both reads are right; the split fell from 206.6 mV when the wordline enable's pull-ups were cut to 8 um for the supply current (doc/notes/crossings.md) |
| column_write_read (column configuration) | 4 bits at every corner, open | the bench runs the extracted column with the schematic control, decoder, header and output latch, and signoff counts a row on blocks without layout as met on the schematic only |
| supply current against the plan's budget | 149.39 uA against 100 uA (power bench, extracted columns, CI) | the limit of 150 uA is met; the control block and the column periphery take most of each cycle's energy (doc/notes/supply_current.md) |
| setup and hold of the inputs | not characterised | no bench moves the inputs closer to the edge than 5 ns |
| skew of the replica row under mismatch | in no bench | the decoder's rows and the replica row differ in their select gate; the review found a failure only with every device at 4 sigma at once (doc/design_review.rst, V1) |
| wiring corner | not run | the extraction is nominal; the replica timing follows its MOS capacitor more than the bitline wire (V3) |
| model writes and sleep | measured at each corner; the write compared with the transistors outside CI | the model bench measures the boosted level, the flip level, the cell's flip time and the sleep levels by block runs (doc/notes/model.md); a wordline cut before and after the flip gives the same result in the model and on the extracted column at tt, sf and fs (`make model-write-cut`); only the model's read is held to a transistor run by a row |
| energy bench at other corners | not run | the bench ran at tt only, once its abstol was set (doc/notes/flipping_writes.md) |
| drawn periphery (control, decoder, header, output latches) and a replica line of metal | not built | later work; until then column_write_read stays open and no wiring corner of the replica line is run (G8) |
| write mask and read timing trim | not built | later work |
| views for a user (timing, pin capacitances, Liberty) | not built | later work with the assembled macro (G5) |

The CI run itself takes more CPU time than the budget of 200 CPU minutes (261.1 in the CI run at 27.2 to 28.2 ms an iteration of the checkerboard), which is on the pending list too (doc/notes/cpu_time.md).
