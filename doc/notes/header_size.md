# Power header size

The header (cells/power_header.sp) is one sg13_lv PMOS from VDD to VDDP, 450 um wide at L 0.30 um
in 90 fingers of 5 um. Its size is a trade between the off-current at ff 1.32 V 85 C, whose budget
is 0.2 uA, and the on-resistance at ss 85 C, which sets the droop of VDDP at the peak periphery
current. The same cell carries the gate driver of the header and the footer enable FEN, both on
VDD.

| device | W | L | job |
|---|---|---|---|
| xhdr | 450 um, 90 fingers | 0.30 um | header |
| xoff_p | 4 um | 0.13 um | turns the header off |
| xon_n | 0.15 um | 0.13 um | starved turn-on, slews the gate |
| xkick_n, xkick_en | 2 um each | 0.13 um | finish the turn-on once the gate is below mid rail |
| xpre_p, xpre_n | 1 um, 0.5 um | 0.30 um, 0.13 um | SLEEP inverter |
| xfen_pa, xfen_pb | 2 um each | 0.30 um | FEN pull-ups, NAND of SLEEP and RET |
| xfen_na, xfen_nb | 1 um each | 0.13 um | FEN pull-down stack |

## Length of the header

No length meets both budgets. The table gives one 5 um finger at each length scaled to 400 um: the
off-current with the gate and source at VDD and the drain at 0 V at ff 1.32 V 85 C, and the
on-resistance with the gate at 0 V and 50 mV across the device at ss 1.08 V 85 C (operating points
in ngspice by hand with the kit's corner models, working tree of 2026-12-25, model figures).

| header of 400 um | off-current, ff 85 C | on-resistance, ss 85 C | product |
|---|---|---|---|
| L 0.13 um | 1359 nA | 7.47 ohm | 10150 nA ohm |
| L 0.18 um (the header before this change) | 392 nA | 10.31 ohm | 4037 nA ohm |
| L 0.25 um | 211 nA | 13.82 ohm | 2913 nA ohm |
| L 0.30 um | 168 nA | 16.23 ohm | 2718 nA ohm |
| L 0.40 um | 126 nA | 20.99 ohm | 2645 nA ohm |
| L 0.50 um | 105 nA | 25.72 ohm | 2690 nA ohm |
| two L 0.13 um in series | 369 nA | 14.91 ohm | 5499 nA ohm |
| two L 0.18 um in series | 159 nA | 20.60 ohm | 3280 nA ohm |

The product falls steeply up to L 0.30 um and is flat beyond, and a stack of two devices does worse
than one device of the same total length. At 0.2 uA the best header is therefore about 13 ohm at ss
85 C, and a 10 ohm header leaks at least 265 nA. L 0.30 um is within 3 % of the best product and
needs 135 um2 of gate for 188 nA, against about 240 um2 at L 0.40 um, so the gate driver keeps its
size. The kit's thick-oxide PMOS (sg13_hv_pmos, L 0.45 um) has a product of 262 nA ohm, but it
needs about 2,700 um for 10 ohm and a device family that the macro does not use. The on-resistance
budget of 10 ohm at ss 85 C is not met (15.0 ohm), and the droop budget is met instead at the
measured peak current (below).

## Header bench

`signoff sim signoff/sram16x16.toml header --corner C --out /tmp/C/h11_C` at each corner, and at ss
once more with `--at temp=85`, on the working tree of 2026-12-25 (schematic). droop_mv and r_on_ohm
are taken at the bench's load of 6 mA at every corner.

| corner | t_ramp_ns | inrush_ma | droop_mv | r_on_ohm | ioff_na | t_vssa_ns |
|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 7.10 | 0.82 | 64.1 | 10.69 | 2.98 | 0.96 |
| ss, 1.08 V, -40 C | 11.60 | 0.49 | 68.7 | 11.46 | 0.054 | 1.43 |
| ff, 1.32 V, 85 C | 5.13 | 1.14 | 58.1 | 9.69 | 188.4 | 0.66 |
| sf, 1.08 V, -40 C | 9.62 | 0.56 | 60.2 | 10.04 | 0.41 | 1.15 |
| fs, 1.32 V, 85 C | 5.94 | 1.05 | 65.9 | 10.99 | 27.96 | 0.80 |
| ss, 1.08 V, 85 C | 11.34 | 0.47 | 89.7 | 14.96 | 14.15 | 1.51 |

The off-current at ff is 188.4 nA against 0.2 uA, and VDDP reaches 95 % within 11.6 ns at every
corner against 20 ns. The rest of the cell (gate driver and FEN gate) adds 5.9 nA in retention and
6.0 nA in light sleep at ff with VDDP at 0 V, so the whole cell draws 194.3 and 194.5 nA from VDD.
A starved pull-down of 0.4/0.6 um ramped in 9.4 ns at ss and 5.9 ns at ff but leaked about 5 nA,
because the lv NMOS leaks more per um at L 0.6 um than at 0.13 um (13.3 and 1.9 nA/um at ff 85 C).

## Droop at the peak periphery current

The bench's 6 mA is the planning figure of the first design review. The peak was measured in the
macro with the present header: ngspice by hand on the deck that `signoff sim signoff/sram16x16.toml
energy --corner ff` wrote on the working tree of 2026-12-25 (the column extracted from its redrawn
layout, every other block a schematic), stopped at 65 ns after a write at the 30 ns edge and a read
at the 50 ns edge. The other corners are the same deck with the kit's corner libraries, temperature
and supply of each. The current is the header's, from the deck's ammeter on VDDP, and the droop is
VDD minus the lowest VDDP.

| corner | peak current | largest mean over 0.1 ns | over 1 ns | droop |
|---|---|---|---|---|
| tt, 1.20 V, 27 C | 3.48 mA | 2.93 mA | 1.29 mA | 35.2 mV |
| ss, 1.08 V, -40 C | 2.14 mA | 1.91 mA | 1.04 mA | 22.3 mV |
| ff, 1.32 V, 85 C | 5.52 mA | 4.35 mA | 1.69 mA | 50.4 mV |
| sf, 1.08 V, -40 C | 2.63 mA | 2.40 mA | 1.12 mA | 24.7 mV |
| fs, 1.32 V, 85 C | 4.48 mA | 3.57 mA | 1.47 mA | 46.9 mV |
| ss, 1.08 V, 85 C | 1.98 mA | 1.79 mA | 1.04 mA | 27.0 mV |

The peak comes where precharge returns after the write, and the read's is a little lower. The ff
peak bears out the planning figure, so the bench keeps 6 mA at every corner. Its droop_mv is then a
bound that overstates the slower corners, where the peak is far lower: 89.7 mV at ss 85 C at 6 mA
against 27.0 mV measured. The measured droop is within 60 mV at every corner, 50.4 mV at ff the
largest.

## Footer enable

FEN is the NAND of SLEEP and RET, low only in retention, and drives the gates of the sixteen column
footers (cells/array_rail.sp). The bench loads it with sixteen array_rail instances and 130 fF of
wire, about 0.25 pF in all (the sixteen footer gates took 118 fF of charge from 0 to 1.08 V at ss),
on a VSSA node of 0.5 pF that starts at 0.2 V. RET falls with SLEEP held high, so one pull-up alone
raises FEN, and t_vssa_ns is the time from RET's fall to VSSA within 10 mV of VSS. It is 1.51 ns at
ss 85 C and 1.43 ns at ss -40 C against 5 ns. The pull-ups are 2 um at L 0.30 um, since in
retention both are off with the full supply across them and L 0.30 um leaks an eighth of L 0.13 um
per um. With 1 um at L 0.30 um the time was 2.6 ns.

## Earlier sizes

The first header, 200 um at L 0.13 um, measured 15.8 ohm and 95 mV of droop at 6 mA at ss 85 C, and
680 nA of off-current at ff 85 C (header bench, schematic). The planned 10 ohm at 200 um was about
1.6 times optimistic for sg13_lv at ss 85 C. It was replaced by 400 um at L 0.18 um in 80 fingers,
10.4 ohm and 63 mV at ss 85 C and 392 nA at ff 85 C, which was most of the leakage budget of the
whole macro in power-down. The present header replaced that one.
