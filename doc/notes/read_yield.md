# Read yield

Read yield is judged on Q by the readyield bench: the macro reads two words whose column 0 cells
are 4 sigma weak in read current, against an amplifier offset of 4 sigma, with the control block's
own SAE, SAI and QLE. Both reads must latch the right Q0 (row read_yield, ss and sf).

## How the case is applied

Both the weak cell and the offset are applied at the ports of column 0, so the bench works the
same on the extracted column.

| quantity | value | how |
|---|---|---|
| weak cell | 80 mV less wordline | a source in series with the wordline of rows 5 and 10 at column 0, the access device's 4-sigma Vt shift (sigma about 20 mV) |
| offset | 36 mV aimed, 33 mV needed | as the weak wordline rises, a bench capacitor pulls the bitline that must stay high down, driven by an inverted and buffered copy of that wordline that is held from SAE until precharge returns |
| offset needed | 32.5 mV | the mean plus 4 sigma of the extracted amplifier's saoffset runs with the control's own sense gates, at ss (mean -3.11, sigma 7.19 mV, 31.9 mV) and sf (mean -3.03, sigma 7.36 mV, 32.5 mV); tt 32.7 mV (mean -2.47, sigma 7.55 mV); 100 samples each, 25.5 fF bitline, commit e3a2302 (on commit 6e972b1, with sense gates of twice the size: 32.8 mV at ss and sf, 34.1 mV at tt) |

The bench prints the offset it applied at SAE (offset_sae_mv): from the moment the weak wordline
leaves its low level to SAE, the drop of the high bitline of column 0 against the high bitline of
column 1, which has no fixture and sees the same wordline coupling. After SAE the amplifiers move
both bitlines, the reference column's sooner since its split is larger, so the offset at SAI's rise
(offset_sai_mv) is the SAE figure scaled by the share of the fixture's swing still applied at SAI.
offset_mv is the smaller of the two, and row read_yield_offset holds it at 33 mV or more. It is
printed whether the latch flips or not. The fixture's capacitor is sized from
the load that it sees, about 47 fF on the extracted column. Sized for the schematic's 30 fF, it
applied 24.5 mV at ss once the columns were extracted, and the first clean-clone run on extracted
columns also printed no offset at ss, because a read whose latch did not flip gave no figures at
all; both are fixed in tools/macro_bench.py, with a test of a latch that never flips.

## Results

readyield bench, extracted columns, replica gate 4 x 2.6 um:

| corner | bits_ok | split at SAE, offset included | offset applied | QLE closes after the output latch flips |
|---|---|---|---|---|
| ss | 2 of 2 | 110.1 mV | 37.0 mV | 281 ps |
| sf | 2 of 2 | 109.2 mV | 36.6 mV | 282 ps |

With the read sense gate and SAI two gates behind SAE (doc/notes/read_timing.md), `signoff sim
signoff/sram16x16.toml readyield --corner C` on commit 6e972b1 gives:

| corner | bits_ok | split at SAE, offset included | offset applied | QLE closes after the output latch flips |
|---|---|---|---|---|
| ss | 2 of 2 | 110.4 mV | 34.9 mV | 551 ps |
| sf | 2 of 2 | 108.0 mV | 34.6 mV | 515 ps |

With the sense gates at half size (commit e3a2302, doc/notes/sense_timing_current.md) the same
runs give:

| corner | bits_ok | split at SAE, offset included | offset applied | QLE closes after the output latch flips |
|---|---|---|---|---|
| ss | 2 of 2 | 125.4 mV | 34.2 mV | 516 ps |
| sf | 2 of 2 | 120.1 mV | 34.7 mV | 487 ps |

The fixture applies less of its 36 mV than before, because SAE now comes later in the wordline's
rise, but still more than the 32.5 mV needed. QLE closes at the second tap now, which doubles its
margin.

Before the replica line was sized again for the extracted bitline, the same bench at ss latched
one of the two reads wrong (bits_ok 1, clean-clone CI run of commit 4c1eecf): SAE fired at about
85 mV of nominal split, so the weak cell against the offset left too little.

The split is the smaller of the two reads. QLE stays open from SAE to the first tap of the delay
line, two long-channel stages after the replica trip, which leaves more than 280 ps after the
latch has flipped at both corners. With the read sense gate of doc/notes/read_timing.md QLE
closes at the second tap instead, and the figures of the final runs are in the datasheet.

## Offset held through the decision

The fixture was driven by an inverted copy of the weak wordline, so its offset went away when the
wordline fell. Since the wordline ends at the sense gate it falls right after SAE, while SAI
isolates the amplifier about 180 ps after SAE at ss. In the readyield run at ss below, the weak
wordline was back at its low level 60 ps before SAI rose, so for the last part of the decision the
amplifier saw no offset and the rows were judged on a milder case than they claim.

Fix: the wordline copy is buffered, tracked until SAE and held from SAE until precharge returns
(a switch with hysteresis on SAE and PRE_N sets the hold), so the wordline itself carries no
fixture load. The bench prints the offset at SAE and at SAI's rise, and the rows take the smaller.
`signoff sim signoff/sram16x16.toml readyield --corner C` with the held offset, extracted columns,
on the tree of commit d910c25 with only the bench changed:

| corner | bits_ok | split at SAE, offset included | offset at SAE | offset at SAI | QLE closes after the output latch flips |
|---|---|---|---|---|---|
| ss | 2 of 2 | 123.0 mV | 35.9 mV | 36.0 mV | 516 ps |
| sf | 2 of 2 | 118.8 mV | 35.8 mV | 35.9 mV | 488 ps |

Both weak reads stay right with the offset held, so the design needs no change. The clean-clone CI
run of commit beef5ee gave the same figures.

## Isolation ahead of SAE lost a read

With SAI rising 10 to 20 ps before SAE (SAI gate pull-up 10 um), the read of the weak 0 at ss
latched 1: the latch node never crossed (readyield bench, ss, schematic).

Cause: the amplifier takes the split that it holds when its isolation devices turn off, about
30 ps before SAE crosses half supply. At that moment the weak cell had moved its bitline by only
about as much as the offset, and the latch resolved the wrong way after 0.7 ns near balance.

Fix: the SAI gate's pull-up is 5 um, so SAI rises just after SAE (11 ps later in the control
bench at ss, 61 ps in the macro) and the amplifier keeps taking the split while its tail turns on. Both reads are then right
at ss and sf. The cost is a little bitline charge drawn by the amplifier's falling nodes before
isolation.

Since then SAI is SAE delayed by two gates in every read (doc/notes/read_timing.md), so it lags by
construction: 52 ps at ff to 115 ps at ss in the control bench on commit 6e972b1, and 67 ps at ff
to 158 ps at ss on commit e3a2302, whose sense gates are at half the size.

## Fixture aim after the wordline enable change

With the wordline enable's pull-ups cut from 12 to 8 um (doc/notes/supply_current.md) the weak
wordline rises later against SAE, and the fixture, aimed at 37 mV, applied 31.4 mV at ss 85 C
(33.99 mV at ss -40 C, 35.1 mV at sf; readyield bench, extracted columns, working tree of
2026-12-25). It now aims at 40 mV, a larger offset than the amplifier's mean plus 4 sigma, so the
read yield rows are judged on at least 33 mV applied. Both weak reads stayed right at 37 mV.
