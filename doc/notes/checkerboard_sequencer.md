# The checkerboard under the wake-up sequencer

The checkerboard bench (benches/checkerboard.sp, written by tools/macro_bench.py) takes SLEEP, ISO
and CS of the macro from the wake-up sequencer, rtl/wake_sequencer.sv, which runs in Icarus inside
ngspice through XSPICE's d_cosim (simulation "ivlng"). The bench's own clock, reset, sleep request
and read request go into the sequencer through input bridges, and its outputs reach the macro
through kit standard cells on VDD, the always-on domain. WE, A and D stay PWL sources of the bench.
Until the previous revision this was a separate wake bench of 18 cycles. The power-down and
wake-up are now the tail of the checkerboard, so the reads after the wake read the inverse that
the bench's own writes put in the array, and no second whole-macro run is paid for.

| signal | source | path into the macro |
|---|---|---|
| CLK | bench PWL, 1 kohm | macro pin, and an adc_bridge into the sequencer |
| RST_N, SLEEP_REQ, REQ | bench PWL, 1 kohm each | adc_bridge into the sequencer |
| SLEEP | sequencer register | dac_bridge, sg13g2_buf_2 on VDD |
| ISO | sequencer register, ORed with the bench's power-on reset until 3 ns | d_or, dac_bridge, sg13g2_buf_4 on VDD |
| CS | REQ and READY in the sequencer | dac_bridge, sg13g2_buf_2 on VDD |
| READY | sequencer register | stays digital, no analog load |

The input bridges switch at half the supply with 10 ps of delay, d_cosim holds each output 100 ps
after its input, and the output bridges ramp in 100 ps into the kit cells, which set the real edge
at the macro's pins. Without a macro the bridge outputs cross half the supply 0.16 ns after CLK
or REQ does (the sequencer alone, as tests/test_macro_bench.py runs it).

Every d_cosim output is 0 until Icarus has run, so at the operating point the sequencer's ISO
would be low and the control block's registers would settle anywhere. The bench's power-on reset
(POR, a PWL source high until 3 ns) is ORed into ISO in the digital domain, so ISO is high from
the operating point on. The sequencer's own reset sets ISO 1.1 ns after the start, before POR
falls, so the macro sees one unbroken ISO pulse that the sequencer alone ends.

The Icarus image is never committed. The deck's control block builds it in the run's own folder
with `iverilog -g2012` from rtl/wake_sequencer.sv before the transient, and a failed build ends
ngspice at once, because d_cosim waits forever on an image that is missing. With the source renamed
in a copy of the deck, `signoff sim` at tt stopped within seconds on 'ngspice: exit code -15', with
wake_time and wake_retention not measured.

## Sequence

Edges are 10 ns apart from 10 ns, 20 ns apart from the sleep request to the first read after the
wake, and 10 ns apart again for the 15 reads after it.

| time | bench | sequencer | macro |
|---|---|---|---|
| 0 | POR high until 3 ns | outputs 0 until Icarus runs | operating point with ISO high and VDDP at VDD (doc/notes/bench_start.md) |
| 1 to 5 ns | RST_N pulses low | reset: SLEEP 0, ISO 1, READY 0 | control block held by ISO |
| 20 ns | | ISO falls, READY rises | |
| 30 to 180 ns | REQ high from 25 ns | CS high | writes of the checkerboard to words 0 to 15 |
| 190 to 340 ns | | | reads of words 0 to 15 |
| 350 to 490 ns | | | writes of the inverse to words 0 to 14 |
| 500 ns | SLEEP_REQ high from 495 ns | READY falls, so CS falls after the edge | write of the inverse to word 15, the last ready edge |
| 520 ns | | ISO rises | wordlines clamped |
| 540 ns | | SLEEP rises | header off, VDDP bled to 0 V from 542 to 578 ns |
| 580.2 ns | SLEEP_REQ falls, 0.2 ns after an edge (worst phase) | | |
| 600 ns | | SLEEP falls | header on |
| 610 ns | REQ high with address 1 | CS stays low, READY is low | |
| 620 ns | | ISO falls, READY rises, CS rises | no cycle, ISO was high at the edge |
| 640 ns | | | first read, word 1 |
| 660 to 800 ns | | | reads of word 0 and words 2 to 15 |

RST_N starts high and falls at 1 ns because d_cosim passes changes of level only. A reset held
from time zero never reaches the registers, which then leave power-on through the default branch
of their case statement instead of the reset.

bits_ok counts the 32 reads (512 bits), wake_bits_ok the 16 reads after the wake (256 bits), and
t_wake_ns runs from the fall of SLEEP_REQ to the last output crossing in the first read after the
wake. That read is of word 1, whose inverse is the complement of word 15's checkerboard that Q
holds through the power-down, so every output moves in it. The request of the first read is held
from 610 ns, half a period before READY rises, so the only gate between that request and the
macro is the sequencer's own READY. A cycle started at 620 ns would read word 1 into Q before
640 ns, and the first read would then move no output, so t_wake_ns would not be printed. CS falls
just after the edge of the last write, when READY falls, so the write itself checks the macro's
hold time on CS against the sequencer's output delay.

## Step control

ngspice sets trtol to 1 for the whole circuit as soon as it holds an XSPICE device, and prints
'Reducing trtol to 1 for xspice 'A' devices'. That would take the macro's step control far below
the deck's own, so the control block sets `xtrtol` to the deck's trtol ('Override trtol to 30 for
xspice 'A' devices').

The bench runs at trtol 30 with KLU, at the sign-off's reltol 1e-4. It had gone back to trtol 15
after a stop at sf at trtol 30 ('timestep too small', node "sleep", doc/notes/timestep_too_small.md).
Under the sequencer SLEEP comes from a kit buffer and the header is on from the start, and
trtol 30 ran every corner (results below), with the wake time within 0.03 % of trtol 15 and about
a fifth fewer iterations. The sf pair ran side by side and took 375.7 s against 476.7 s of
analysis.

## Time reversal in Icarus

The first run at tt, with d_cosim's output delay at 10 ps, printed 'Error: time reversal
(3.0021e-08->3.001861678e-08) in Icarus Shim VPI!' at 30, 70, 90, 110 and 190 ns, which voids the
run in `signoff sim`, although it read 256 bits and a wake time of 61.34 ns. The same deck at sf
ran clean.

Cause: each of those edges changes an output. When an output comes more than the output delay
before the end of a time step, d_cosim cuts the step back to just after the output. Icarus has
already run to the output's time, so when the solver cut that shorter step once more, for its own
error control, the step ended behind Icarus (30.0186 against 30.0217 ns), and Icarus cannot go
back.

Fix: the output delay is 100 ps. An output that comes within that delay of the end of its step is
passed on from that step, which is then never cut back for it. No run of the table below printed a
reversal.

## Results of the separate wake bench

These runs are of the wake bench of the previous revision, 18 cycles with a read and a write
before the power-down.

`signoff sim signoff/sram16x16.toml wake --corner C`, extracted columns with the schematic
periphery, kit cells as transistors, one thread, two runs side by side on a machine shared with
other work, so the seconds of one iteration moved with the load, from 19.4 to 23.5 ms. The
pairs at trtol 15 were tt with ss, ff with fs, and sf with the sf run at trtol 30. The bench
commits trtol 30.

| corner | trtol | t_wake_ns | bits_ok | time points | iterations | analysis s |
|---|---|---|---|---|---|---|
| tt | 15 | 61.337 | 256 | 5878 | 23686 | 459.5 |
| ss | 15 | 62.254 | 256 | 5584 | 22982 | 452.7 |
| ff | 15 | 60.899 | 256 | 5811 | 23003 | 462.2 |
| sf | 15 | 61.769 | 256 | 5706 | 23424 | 476.7 |
| fs | 15 | 61.127 | 256 | 5911 | 23711 | 470.7 |
| tt | 30 | 61.347 | 256 | 4380 | 18997 | 407.5 |
| ss | 30 | 62.273 | 256 | 4231 | 18432 | 401.3 |
| ff | 30 | 60.906 | 256 | 4527 | 18919 | 440.5 |
| sf | 30 | 61.788 | 256 | 4394 | 18820 | 375.7 |
| fs | 30 | 61.137 | 256 | 4552 | 19415 | 456.0 |

Every run met wake_time (80 ns or less) and wake_retention (256 bits), and none printed a time
reversal. The committed deck, rerun at tt and sf, repeated the iteration counts and figures of its
trtol 30 rows exactly (408.6 and 401.3 s of analysis). At trtol 15 the wake times agree within 0.01 ns with the bench of the previous revision,
which drove SLEEP and ISO from PWL sources at the same edges (61.34, 62.25, 60.90, 61.77 and
61.13 ns).

The first 75 ns of the trtol 30 deck were run once more at ff and ss with the cycle flag of the
control block saved, to see how close the fall of CS after the last write comes to the macro's
own clock. CS fell at the pin 225 ps (ff) and 288 ps (ss) after CLK. The flag's D input
(xcontrol.start) fell 197 and 258 ps after the flag's clock (xcontrol.ck) rose, and the flag's
output had already risen 95 and 223 ps after that clock. The write is read back right at every
corner. The flip-flop's own hold time was not characterised.

## Retention at the tail

The sequencer's RET output reaches the macro through a kit buffer like SLEEP and ISO, and the
bench ties its static RETAIN input high, so the power-down is retention: RET rises an edge after
SLEEP and falls with it. While RET is high a bench source pulls VSSA towards 300 mV through
5 kohm (doc/notes/retention.md), and the bench prints VSSA when RET falls (vssa_ret_mv) and the
time from RET's fall to VSSA within 10 mV of VSS (t_vssa_ns, row rail_return). `make wake-light`
writes the same bench with RETAIN low into build/wake_light and runs it at one corner.
