# Column drawn for abutment, with its retention rail

layout/column.py draws the column so that a row of columns can be built by abutment at the 4.10 um
pitch, every other column mirrored about its vertical edge. The script also draws three such
columns (the middle one mirrored) as the cell column_array, with its own schematic
(cells/column_array.sp), and `make layout` writes build/gds/column.gds, sense_amp.gds and
column_array.gds. The placement and via helpers are in layout/drawing.py, for the layout scripts
of the periphery. The bitcell is unchanged.

## Edges

A shape that reaches an edge meets its own mirror image there, so each net that reaches an edge is
shared with the neighbour on that side. The nets that reach the edges are these:

| net | layer | where it reaches the edge |
|---|---|---|
| VSSA | Metal2 | both edge rails through the array, and the footer's drain row |
| VSS | Metal2, Metal1 | left edge rail of the periphery; the footer's upper source row and the tap row's substrate tie strip cross the column |
| VDDP | Metal2, Metal3 | right edge rail of the periphery; a Metal3 strap at the upper bitline keeper crosses the column |
| VDD | Metal3 | a strap in the tap row, on the well tie |
| WL0..WL15 | Metal3 | left edge at the upper wordline branch, right edge at the lower one |
| PRE_N, SAE, SAI, FEN | Metal3 | lines across the column |

A rail on one edge only would be shared by one pair of columns and no more, so VDDP, VSS and VDD
each also cross the column. The three-column cell has the shared lines labelled once, and LVS
matches them as one net each, so every junction of both kinds joins them.

BL, BLB, SO and SOB stay on their Metal2 tracks. DW, WEN and BOOST leave the write driver on Metal4
tracks of their own at x = 0.35, 1.15 and 3.75 um, which run down over the sense amplifier to the
bottom edge and stop 0.25 um short of the side edges. The Metal3 bars that carried them across the
column are gone, so a write mask can give WEN and BOOST one a column.

The capacitor's TopMetal1 (the plate and NBL's landing above it) is centred and 1.64 um wide, so it
stays 1.23 um inside each edge, and NBL is brought to the middle in Metal3 before it goes up.

## Retention rail

The bitcells' pull-down sources reach the edge rails, which are now VSSA through the array. The
footer (w 5 um in two fingers, l 0.13 um) and the diode-connected clamp (w 0.30 um) sit in the
3.50 um p-well band between the precharge's VDDP well and the array's VDD well, which must stand
1.8 um apart in any case. The footer's drain row runs across the band to both VSSA rails, its lower
source row to the left VSS rail of the periphery, and its upper source row to a VSS track in Metal2
at the column's centre (x = 2.05 um, between the two VDD rails), which climbs through rows 0 to 7
to the substrate ties in the tap row. FEN is a Metal3 line across the band, and the footer's
fingers are joined on the left and brought round under the device to its contact.

The drop on VSSA was estimated by hand and not extracted, since the extraction takes capacitance
only. The path from row 15 to the footer is about 30 um of 0.2 um Metal2, 13 ohm at the 88 mohm
a square of the kit's Magic technology, so one column's read current of 40 uA drops about 0.5 mV
in the wiring against the 10 mV budget, beside the footer's own 7.3 mV.

## Sense amplifier

The tail is centred under the SNB and SN tracks, so the two tracks cross its diffusion alike, and
its two fingers are joined by a ring of poly whose bars lie 0.17 um beside each track and whose
strap runs under the device to a contact midway between the tracks. The well steps back round the
tail to clear its diffusion. The well tie moved from beside the tail to beside the isolation
devices (see below).

With the tail's strap 0.29 um above the SN inverter's input poly, the SAE coupling was 0.29 fF to
SN against 0.22 fF to SNB and the offset was -2.3 mV. With the tail 0.40 um higher it is 0.25 and
0.22 fF, and the offset with no mismatch is -0.78 mV, the search's smallest step. In a run of the
same extracted netlist with ten search steps in place of seven, removing the SAE capacitors moved
the offset by +3.3 mV, the SAI capacitors (0.11 fF to SN against 0.05 fF to SNB) by +2.0 mV and the
TAIL capacitors (2.42 against 2.65 fF) by +3.9 mV, so the small residue is a balance of terms rather
than none.

## Boost capacitor

The write bench gave -123.3 mV at sf and -169.4 mV at fs with the 1.64 um capacitor on the new
layout, 23 mV inside the window at sf against 31 mV at fs and 31 mV under the access limit. The
capacitor is now 1.67 um square (4.45 fF by 1.5 fF/um2 and 40 aF/um of edge), which puts the
three margins within 1 mV of each other, at about 26 mV.

## Results

Every figure below is from the extracted layout (capacitance only), working tree of 2026-12-25.

| quantity | result | run |
|---|---|---|
| column | 4.10 x 78.94 um | `make layout` |
| three-column cell | 12.30 x 78.94 um | `make layout` |
| DRC, kit deck | 0 errors on column, sense_amp and column_array | `signoff run signoff/column.toml --only drc,lvs,pex` |
| LVS | match: column 138 devices and 31 ports, sense_amp 11 and 8, column_array 414 and 45 | same run |
| wiring capacitance | column 123.1 fF, sense_amp 17.4 fF, column_array 358.7 fF | same run |
| BL, BLB, amplifier isolated, tt | 25.76 and 25.35 fF | `signoff sim signoff/column.toml column_loads --corner tt --out /tmp/A/final/loads` |
| other lines, tt | PRE_N 4.16, SAI 1.59, SAE 4.94, WEN 8.90, BOOST 5.76, WL3 2.95, DW 8.64 fF | same run |
| amplifier offset, no mismatch, tt | -0.78 mV (-5.5 mV before) | `signoff sim signoff/sram16x16.toml saoffset --corner tt --samples 0 --out /tmp/A/final/sao` |

The whole `signoff run signoff/column.toml` ended SIGNOFF OPEN, with column_write_read at 4 bits at
every corner on the extracted column and open only because the bench's control, row decoder, header
and output latch have no layout (signoff/pending). The planted fault precharge_bitline_via was
caught by LVS of the column. With tests/faults/footer_polarity.patch applied to a copy of the tree,
LVS still matched and the write bench at sf gave -26.4 mV, so boost_level catches it. The DRC and LVS of column_array come from that run too. No bench runs
column_array, so its only checks are DRC, LVS and extraction.

The boost figures are from `signoff sim signoff/sram16x16.toml write --corner C --out
/tmp/A/final/write_C`, one corner at a time, with the 1.67 um capacitor. Each range covers the
bench's flipping and non-flipping writes.

| corner | vneg_mv (-200 to -100) | vpg_max_v (1.52 or less) |
|---|---|---|
| tt | -148.85 to -148.64 | 1.3489 |
| ss | -139.05 to -138.33 | 1.2191 |
| ff | -156.46 to -156.40 | 1.4765 |
| sf | -126.21 to -125.87 | 1.2062 |
| fs | -173.45 to -173.28 | 1.4935 |

## Failures met while drawing

The first three-column cell failed LVS with VDDP of the third column on a net of its own. VDDP was
on the right edge only, so it joined the first two columns and left the third alone. A Metal3 strap
across the column at the upper keeper's source now carries VDDP to both edges, and the footer's
upper VSS row does the same for VSS in the periphery.

The first DRC of three columns gave NBL.a and NBL.b errors at the top of the precharge and beside
the amplifier's tail. The deck generates nBuLay under any well wider than 3 um, which two mirrored
periphery wells are (4.28 um), and the kit's ntap1 draws its own nBuLay. A tie near the end of the
merged well, or at the well's step round the tail, left a notch and a narrow neck between the two.
The precharge's tie now sits where its nBuLay merges with the mirrored neighbour's, and the
amplifier's tie sits beside the isolation devices, inside the straight part of the generated
layer.
