# sram16x16 datasheet

sram16x16 is a 256-bit single-port synchronous SRAM hard macro, 16 words of 16 bits, on sg13_lv
devices of IHP SG13G2. It is placed in the always-on domain of a power-management chip, where it
holds the sequencer program and trim registers. The 6T array stays on the always-on supply VDD.
The periphery sits on VDDP, which a PMOS header takes from VDD, and is switched off in power-down.
Writes use a negative-bitline assist: the write driver pulls the 0-side bitline to ground and then
couples it below ground through a cap_cmim boost capacitor, which gives the 6.27 um2 cell its write
margin at 1.08 V. Reads are self-timed from a replica row and a replica bitline, and Q holds the
last word read until the next read and through power-down.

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
| read access tacc, CLK to Q | 2.435 ns at -40 C, 2.420 ns at 85 C | ss, 1.08 V; read bench, extracted columns, CI |
| read access tacc, every corner | see the model section | model bench, transistor read on the extracted column |
| internal cycle, CLK to the end of precharge | 4.49 ns | ss, 1.08 V, -40 C; control bench, schematic, `make crossings` (doc/notes/crossings.md) |
| cycle time run at every corner | 10 ns (100 MHz) | checkerboard bench, 512 bits at each corner, CI |
| bitline split at SAE | 211 to 213 mV at ss, 203 mV at sf, 250 to 302 mV at tt, ff and fs | read bench, extracted columns |
| setup and hold of CS, WE, A, D | not characterised | every bench changes the inputs half a period from the edge (5 ns at 100 MHz) |

Setup and hold times have no bench of their own, so only the benches' 5 ns is shown to work.

## Power-down and wake-up

| step | SLEEP | ISO | READY | state |
|---|---|---|---|---|
| active | 0 | 0 | 1 | cycles run |
| drain | 0 | 0 | 0 | no new cycle, the last one ends |
| isolate | 0 | 1 | 0 | wordlines clamped, control block reset, Q held |
| sleep | 1 | 1 | 0 | header off, VDDP falls, array and Q keep their data on VDD |
| wake | 0 | 1 | 0 | header on, VDDP ramps up for one clock period, clamps still hold |
| active | 0 | 0 | 1 | the first cycle may start |

The sequencer moves one step at each CLK edge. A request to sleep lowers READY at the next edge,
raises ISO one edge later and SLEEP one edge after that, so no cycle is in flight when ISO rises.
When the request falls, SLEEP falls at the next edge, and ISO falls and READY rises one edge later,
after VDDP has had a full clock period. The macro's CS is the user's request AND READY, so a request
made while READY is low waits for the first edge at which READY is high. After the sequencer's
reset the outputs are SLEEP 0, ISO 1 and READY 0, and the first active edge is the second one.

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

WAKE_TABLE

## Electrical characteristics

The table is written from the sign-off run's own tables by tools/datasheet_table.py, which also
checks that every input file of the run is unchanged in this tree. Each cell gives the value at
that corner, or the range of the values at that corner where a bench measures more than one
(two writes, two temperatures or two supplies).

<!-- electrical table: written by tools/datasheet_table.py -->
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
| write margin with assist | sf, 1.08 V, -40 C | 280.8 mV | 15.9 mV | 217.4 mV (limit 50) | wmargin, extracted column, CI |
| static read noise margin | fs, 1.08 V, 85 C | 181.8 mV | 13.0 mV | 129.7 mV | readstab, schematic bitcell, CI |
| static read noise margin | fs, 1.32 V, 85 C | 201.4 mV | 13.4 mV | 147.9 mV | readstab, schematic bitcell, CI |
| sense-amplifier offset | tt | -6.2 mV | 6.11 mV (limit 12) | | saoffset, extracted amplifier, CI |
| sense-amplifier offset | ss | -7.3 mV | 6.21 mV | | saoffset, extracted amplifier, CI |
| sense-amplifier offset | sf | -6.8 mV | 6.02 mV | | saoffset, extracted amplifier, CI |

Every one of the 100 write-margin samples flips within its wordline pulse (write_flip). A cell
4 sigma weak in read current is read right against an offset of the amplifier's mean plus 4 sigma
(37.0 mV at ss and 36.6 mV at sf, against 32.3 mV needed) with the control's own SAE and QLE timing
(readyield bench, extracted columns, CI).

![write margin distribution](wmargin.png)

## Power

| figure | value | condition and source |
|---|---|---|
| supply current, 50 MHz, alternating reads and writes | 138.7 uA (limit 150) | tt; power bench, extracted columns, CI |
| energy per read | 2.85 pJ (control 1.45, precharge 0.72, latches 0.29, amplifiers 0.26, decoder 0.14) | tt; energy bench, schematic copy of the macro, `signoff sim` of commit 8cf46ea |
| energy per write | 3.01 pJ (control 1.71, write drivers 0.90, precharge 0.25, decoder 0.16) | tt; energy bench, schematic copy of the macro, `signoff sim` of commit 8cf46ea |
| supply current in power-down | 1.043 uA (stretch limit 1 uA, not met) | ff, 1.32 V, 85 C; sleep bench, extracted columns, CI |

In power-down the header's own off-current is 392 nA at ff (header bench, `make crossings`).

## Write assist

![boosted bitline at every corner](boost.png)

The boosted level stays inside the -100 to -200 mV window at every corner, from -123.7 mV at sf
to -170.1 mV at fs, and the access device sees at most 1.490 V (fs) against 1.52 V (write bench,
extracted column, CI).

## The drawn column

| figure | value |
|---|---|
| bitcell | 4.10 x 1.53 um, 6.27 um2, ordinary rules |
| column (16 cells, precharge, write driver with boost, sense amplifier) | 4.10 x 77.05 um |
| DRC, LVS | 0 errors, match (column configuration, CI) |
| bitline capacitance, amplifier isolated | 25.0 to 25.5 fF (column_loads bench, extracted) |
| boost capacitor | cap_cmim 1.64 x 1.64 um, 4.30 fF |

![drawn column](column.png)

## Model

model/sram16x16.sv is a real-number SystemVerilog model of the macro with the ports above. Its read
is built from the circuit's own steps: the replica bitline falls with the current of its sixteen
replica cells until it trips and fires SAE, the selected bitline splits as the cell current times
the time since its wordline over the bitline capacitance, the amplifier decides in tau ln(swing /
split), and Q follows the later of the amplifier and the output latch enable. Writes reach the
boosted level of the coupling formula less the written cell's drain, and VDDP falls in sleep and
ramps up through the header on wake. A cycle started with VDDP below 90 % of VDD, a cycle cut by
ISO, or SLEEP with ISO low makes the data unknown. doc/notes/model.md gives every equation and
where each parameter comes from.

The model bench measures the read parameters by block runs on the macro's own netlists at each
corner (extracted column and amplifier, schematic control, decoder, latch and header), runs a read
in Icarus with them, and compares it with one transistor read cycle of the extracted column with
the schematic periphery. The access times of this comparison are those of one column with the
other fifteen as line charge, so they are shorter than the read bench's whole macro at ss.

MODEL_TABLE

![read access over supply and temperature, model against transistors](model_tacc.png)

The long records use the model. March C- over all 16 words, with a solid and a checkerboard data
background, passes 160 of 160 reads (`make march`, model at its tt parameters, commit d2ed432), and
read access over the supply and temperature range of the specification is 1.18 to 1.89 ns at tt
process with errors of 0.05 to 0.26 % against the transistors (`make model-pvt`, commit d1a611d).

## Not met or not built

PENDING_SECTION
