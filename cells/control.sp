.include gates.sp

.subckt control CLK CS WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 ISO RWL AR0 AR1 AR2 AR3 DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 WLEN PRE_N WEN BOOST SAE SAI QLE VDDP VDD VSS

* clock buffer for six flip-flops and the clock gate
xck1 clkb CLK VDDP VSS gate_inv wn=0.45u wp=0.9u
xck2 ck clkb VDDP VSS gate_inv wn=1u wp=2u

* clock gate of the data registers, which take D only at a write
* The enable is latched while CLK is low, so the gated clock has no glitch whenever WE or CS move.
xge1 wcs_b WE CS VDDP VSS gate_nand2
xge2 wcs wcs_b clkb ck VDDP VSS gate_latchi
xge3 dck_b ck wcs VDDP VSS gate_nand2
* 2 um pull-up for about 40 fF of flip-flop clock gates
xge4 dck dck_b VDDP VSS gate_inv wn=1u wp=2u

* input registers, reset straight from ISO
* ISO is used at VDD level and never buffered on VDDP, because VDDP can be anywhere from 0 V to VDD at wake.
xra0 AR0 ck A0 ISO VDDP VSS gate_dfr
xra1 AR1 ck A1 ISO VDDP VSS gate_dfr
xra2 AR2 ck A2 ISO VDDP VSS gate_dfr
xra3 AR3 ck A3 ISO VDDP VSS gate_dfr
xrwe wr ck WE ISO VDDP VSS gate_dfr
xrd0 DW0 dck D0 ISO VDDP VSS gate_dfr
xrd1 DW1 dck D1 ISO VDDP VSS gate_dfr
xrd2 DW2 dck D2 ISO VDDP VSS gate_dfr
xrd3 DW3 dck D3 ISO VDDP VSS gate_dfr
xrd4 DW4 dck D4 ISO VDDP VSS gate_dfr
xrd5 DW5 dck D5 ISO VDDP VSS gate_dfr
xrd6 DW6 dck D6 ISO VDDP VSS gate_dfr
xrd7 DW7 dck D7 ISO VDDP VSS gate_dfr
xrd8 DW8 dck D8 ISO VDDP VSS gate_dfr
xrd9 DW9 dck D9 ISO VDDP VSS gate_dfr
xrd10 DW10 dck D10 ISO VDDP VSS gate_dfr
xrd11 DW11 dck D11 ISO VDDP VSS gate_dfr
xrd12 DW12 dck D12 ISO VDDP VSS gate_dfr
xrd13 DW13 dck D13 ISO VDDP VSS gate_dfr
xrd14 DW14 dck D14 ISO VDDP VSS gate_dfr
xrd15 DW15 dck D15 ISO VDDP VSS gate_dfr

* cycle flag: set if CS is high and ISO low at the edge, cleared by ISO or the end of the cycle
xics csb CS VDDP VSS gate_inv
xiso isob ISO VDDP VSS gate_inv
xgon start csb ISO VDDP VSS gate_nor2
xgff goq ck start rgo VDDP VSS gate_dfr
xgb1 gob goq VDDP VSS gate_inv wn=0.45u wp=0.9u
xgb2 go gob VDDP VSS gate_inv wn=1.2u wp=2.4u
xiwr rd wr VDDP VSS gate_inv

* cycle end: a read at the second tap of the delay line, a write once the second tap has ended the
* wordline and the replica wordline has fallen
* A read ends at the second tap because SAE comes three gates after the trip; ended at the first, QLE
* stayed open 0.33 ns at ss, against 0.74 ns now.
xrt rterm_b rd tap2 VDDP VSS gate_nand2
xirw rwlb RWL VDDP VSS gate_inv
xwt wterm_b wr tap2 rwlb VDDP VSS gate_nand3
xrgo rgo isob rterm_b wterm_b VDDP VSS gate_nand3

* precharge released with the flag, returned once both the flag and WEN have fallen
xpr1 pren_b go WEN VDDP VSS gate_nor2 wn=1u wp=4u
* 8 um pull-up for about 110 fF of precharge gates and wire
xpr2 PRE_N pren_b VDDP VSS gate_inv wn=3u wp=8u

* wordline enable, once precharge is off, ended by the read sense gate in a read and by the second tap
* in a write
* Taking it from PRE_N keeps the enable about three stages behind the address predecode. In a read the
* trip holds the enable off after the sense gate has fallen, until precharge has returned.
xstp stopb rd trip wr tap2 VDDP VSS gate_a22oi
xwl1 wlen_x PRE_N stopb VDDP VSS gate_nand2 wn=1u wp=1u
* 6 um pull-down for the 16 row gates and wire, so the wordline starts to fall just after SAE; with
* 10 um it was already 28 ps past its half-supply fall when SAE got there (control bench, ss)
* 8 um pull-ups: with 12 um their gates, switched every cycle, took 1.5 uA more at tt (power bench)
xwl2 WLEN wlen_x kill VDDP VSS gate_nor2 wn=6u wp=8u

* write driver enable and boost, each for about 70 fF over 16 columns
xwe1 wen_b go wr VDDP VSS gate_nand2
xwe2 WEN wen_b VDDP VSS gate_inv wn=1.5u wp=3u
xbo1 boost_b go wr tap1 VDDP VSS gate_nand3
xbo2 BOOST boost_b VDDP VSS gate_inv wn=1.5u wp=3u

* read sense gate, then sense enable and isolation
* The one gate on the replica line both ends the wordline enable and, two gates later, raises SAE, so
* SAE never waits for a level that the line may not reach once RWL has fallen. The 16 um series
* pull-up sets its threshold 8 to 58 mV above the trip inverter's (dc, over the corners), and the line
* goes on falling for the three gates to RWL's fall, so the trip that ends the cycle always follows.
xrg1 rdgo_b go rd VDDP VSS gate_nand2
xkil kill rdgo_b RBL VDDP VSS gate_nor2 wn=1u wp=16u
xsense kill wen_b SAE SAI VDDP VSS sense_timing

* output latch enable, from SAE to the second tap
xt2b tap2_b tap2 VDDP VSS gate_inv
xql1 qle_b SAE tap2_b VDDP VSS gate_nand2
xql2 QLE qle_b VDDP VSS gate_inv wn=1.5u wp=3u

* replica bitline
* 1 um precharge restores the line in well under a nanosecond
xrpre RBL PRE_N VDDP VDDP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* cells on RWL with Q tied to 0, so they discharge the replica line like a read of 0
xrc0 RBL VDD RWL VDD VSS replica_cell
xrc1 RBL VDD RWL VDD VSS replica_cell
xrc2 RBL VDD RWL VDD VSS replica_cell
xrc3 RBL VDD RWL VDD VSS replica_cell
xrc4 RBL VDD RWL VDD VSS replica_cell
xrc5 RBL VDD RWL VDD VSS replica_cell
xrc6 RBL VDD RWL VDD VSS replica_cell
xrc7 RBL VDD RWL VDD VSS replica_cell
xrc8 RBL VDD RWL VDD VSS replica_cell
xrc9 RBL VDD RWL VDD VSS replica_cell
xrc10 RBL VDD RWL VDD VSS replica_cell
xrc11 RBL VDD RWL VDD VSS replica_cell
xrc12 RBL VDD RWL VDD VSS replica_cell
xrc13 RBL VDD RWL VDD VSS replica_cell
xrc14 RBL VDD RWL VDD VSS replica_cell
xrc15 RBL VDD RWL VDD VSS replica_cell
* estimated wire of the replica line
crbl RBL VSS 4f
* gate capacitor that holds SAE back to about 200 mV of split on the extracted bitline of 25 fF
* (229.9 mV at ss -40 C, read bench, CI of commit e271f66; 222 mV at sf, control bench with one
* schematic column, commit e3a2302); the 2 x 1 um gate sized on the schematic's
* 7.8 fF bitline left 85 mV once the columns were extracted
xcrbl VSS RBL VSS VSS sg13_lv_nmos w=4u l=2.6u ad=1.16p as=1.16p pd=8.58u ps=8.58u
* sense inverter 2.4/0.45; at ss -40 C it switches with RBL near 0.14 V, next to SAE, because the
* gate capacitor above leaves inversion under its threshold and the line then falls fast
xsen trip RBL VDDP VSS gate_inv wn=0.45u wp=2.4u

* delay line from the trip, long-channel inverters
* The first tap raises BOOST in a write, the second ends a read and the write wordline.
xd1 line1 trip VDDP VSS gate_inv wn=0.3u wp=0.6u l=0.5u
xd2 tap1 line1 VDDP VSS gate_inv wn=0.3u wp=0.6u l=0.5u
xd3 line3 tap1 VDDP VSS gate_inv wn=0.3u wp=0.6u l=0.5u
xd4 tap2 line3 VDDP VSS gate_inv wn=0.3u wp=0.6u l=0.5u
.ends control

* sense enable and isolation, a subcircuit of its own so that the offset bench drives the amplifier
* through the same gates and edges
.subckt sense_timing KILL WEN_B SAE SAI VDDP VSS

* 8 um pull-up for about 83 fF of amplifier tails and wire; twice these sizes drew 5 uA more of the
* 150 uA supply current at tt (power bench)
xse1 kill_b KILL VDDP VSS gate_inv wn=1.5u wp=3u
xse2 SAE kill_b VDDP VSS gate_inv wn=4u wp=8u

* SAI is SAE delayed by two gates, or held high by WEN_B in a write
* The amplifier keeps its bitlines while the tail turns on, since isolating it ahead of SAE cost a
* weak cell's read at ss (doc/notes/read_yield.md). The inverter's pull-down as wide as its pull-up
* switches it early on SAE's edge and keeps the lag near 160 ps at ss (control bench).
xsi1 sense_n SAE VDDP VSS gate_inv wn=1.5u wp=1.5u
xsi2 SAI WEN_B sense_n VDDP VSS gate_nand2 wn=2.5u wp=5u
.ends sense_timing
