# Wake-up sequencer

rtl/wake_sequencer.sv sits in the always-on domain, runs from the 50 MHz clock and drives the
macro's SLEEP, ISO, RET and CS. SLEEP, ISO, RET and READY are registers. CS is the requester's
REQ gated by READY, so the requester holds a request (REQ with WE, A and D) until an edge at which
READY is high, and a cycle can never start at an edge where ISO is about to rise. SLEEP_REQ and REQ are
synchronous to CLK. RETAIN is a static mode input that chooses retention (1) or light sleep (0)
for the next power-down. RST_N resets the registers asynchronously.

| port | direction | function |
|---|---|---|
| CLK | input | 50 MHz always-on clock |
| RST_N | input | reset, active low, asynchronous |
| SLEEP_REQ | input | 1 requests power-down, 0 requests wake |
| REQ | input | cycle request, held until taken |
| RETAIN | input | 1 retention, 0 light sleep; static |
| SLEEP | output | to the macro's SLEEP |
| ISO | output | to the macro's ISO |
| RET | output | to the macro's RET |
| READY | output | 1 while a cycle may start |
| CS | output | REQ and READY, to the macro's CS |

## States

| SLEEP ISO READY | state | next with SLEEP_REQ 0 | next with SLEEP_REQ 1 |
|---|---|---|---|
| 0 1 0 | isolated, header on (reset state) | active | asleep |
| 0 0 1 | active | active | drain |
| 0 0 0 | drain | active | isolated |
| 1 1 0 | asleep | isolated | asleep |
| any other | not reachable | isolated | isolated |

A further register (power_on) keeps the isolated state through the first edge after reset. That
edge starts the full clock period that VDDP gets before ISO falls, as the edge at which SLEEP
falls does on wake.

RET is a separate register. At each edge it takes RETAIN and SLEEP_REQ in the asleep state
(SLEEP 1, ISO 1, READY 0), and 0 in every other state. It therefore rises one edge after SLEEP
when RETAIN is 1, stays low in light sleep, and falls at the edge where SLEEP falls, because that
edge is the one at which SLEEP_REQ is sampled low in the asleep state. RET is never high while ISO
is low: ISO falls only in the isolated state, which is entered with RET already low.

## Timing

Power-down starts with SLEEP_REQ rising after an edge E0. READY falls at E1, ISO rises at E2 and
SLEEP rises at E3. A cycle may still start at E1, where READY was high, and it ends within 5 ns,
well before ISO rises.

In retention RET rises at E4, so the footers are on for the whole period in which SLEEP rises
and turn off one period later. A sleep request withdrawn between E3 and E4 lowers SLEEP at E4
and RET never rises.

Wake starts with SLEEP_REQ falling after an edge W0. SLEEP and RET fall at W1, the header turns
on and the footers take VSSA back to VSS. ISO falls and READY rises at W2, a full period later,
and the first cycle starts at W3. With the request 0.5 ns after W0, the first read's Q was
correct 61.09 ns after the request in the bench below (model at tt), in both modes, against the
specification's 80 ns.

## Bench

tb/seqtb.sv instantiates the sequencer and the macro's real-number model (model/sram16x16.sv
with its tt defaults, doc/notes/model.md). Inputs change 0.5 ns after a rising edge. tb/seqtb.sh
compiles both with Icarus (`-g2012`), runs the bench and fails unless checks, failures and
unknowns are each printed once.

The reset test drives RST_N from x to 0 at 1 ns while SLEEP_REQ, REQ, RETAIN, WE, A and D are
still unknown, and requires SLEEP 0, ISO 1, RET 0, READY 0 and CS 0 0.5 ns later, before any
clock edge. From then on SLEEP, ISO, RET, READY and CS are sampled at every falling edge and 1 ns
after every rising edge, and each unknown or floating value adds one to unknowns.

At every rising edge after reset the bench checks that:

- CS equals REQ and READY
- CS and READY are never high while ISO is high, and SLEEP and RET are never high while ISO is low
- ISO never rises at an edge where READY was high, and SLEEP rises only where ISO was already high
- ISO falls and READY rises only after VDDP has had a full period since reset or since SLEEP fell
- RET after the edge equals RETAIN and SLEEP before the edge and SLEEP after it, so RET rises one
  edge after SLEEP in retention, never rises in light sleep and falls with SLEEP
- with SLEEP high, the model is in retention (VSSA at VSSA_RET_V, retention current) exactly when
  RET is high, and in light sleep otherwise
- SLEEP, ISO, RET and READY move only at a rising edge or at reset

RET high with ISO low is also checked at every change of either signal, between edges included.

The sequences are, in light sleep (RETAIN 0) and then in retention (RETAIN 1): a power-down with
a write at the last ready edge and a read of that word raised right after it and held through
sleep and wake, a second sleep with a read raised while asleep, and sleep requests withdrawn in
drain, in isolation and in the first period asleep (before RET would rise), with writes and reads
around them. They follow a power-on with a write raised after the first edge and held to the
first ready edge, and 16 writes and reads. A reset is asserted in retention, with RET high, and
then in light sleep, each with a read held through it. All 16 words are read back after each wake
and after each reset. The state after each edge of these sequences is compared with the table
above. Every read is checked against a scoreboard at the next edge, and the first read after each
of the four full wakes is timed from the wake request to the last change of Q, against 80 ns.

| figure | value |
|---|---|
| checks | 2108 |
| failures | 0 |
| unknowns | 0 |
| first_read_ns | 61.09 |

Figures from `signoff sim signoff/sram16x16.toml seqtb` on the working tree of 2026-12-25
(commit e50405a with the retention step's changes), RTL and model with the tt defaults that
`make model-defaults` wrote on that tree.

On copies of the RTL in which RET rose with SLEEP, fell an edge after SLEEP, or ignored RETAIN,
tb/seqtb.sh gave 8, 6 and 34 failures.

## Planted fault

tests/faults/wake_in_one_step.patch makes the asleep state release ISO and raise READY at the same
edge as SLEEP falls. Applied to a copy of the working tree of 2026-12-25 (commit 411f1a2 with the
retention step's changes), `signoff sim signoff/sram16x16.toml seqtb` gave failures 18 and unknowns 0, so
the row sequencer_bench is missed. At each of the four full wakes, in both modes, and at the two
wakes from the first period asleep the state after the wake edge was wrong, and ISO fell and
READY rose before VDDP had had a full period. The model alone does not catch this slip, because
its VDDP at tt is within 90 % of VDD a period after SLEEP falls. The [[fault]] entry names
spec:sequencer_bench.

## Stock flow

flow/seqflow.sh runs the stock OpenROAD flow of $FLOW_HOME (platform ihp-sg13g2, Yosys with
read_slang) with flow/config.mk and flow/constraint.sdc in its own work folder, $SIGNOFF_DIR or
build/seqflow. The flow repairs at CORNERS = slow fast, with sg13g2_stdcell_slow_1p08V_125C and
sg13g2_stdcell_fast_1p32V_m40C. The script then times the routed database with the flow's
extraction (6_final.spef), one library corner a session, and prints the worst of setup and hold
at each corner. It also reruns the bench on the routed netlist (6_final.v) with the kit's Verilog
cell models, at zero delay, for the project's rows sequencer_routed_bench and
sequencer_routed_reset. tools/seqflow_figures.py reads the figures (tests in
tests/test_seqflow_figures.py), and any missing report or unparsed figure stops the script with a
non-zero exit.

The SDC sets a 20 ns clock with 0.2 ns of setup and 0.05 ns of hold uncertainty, derates of 0.95
early and 1.05 late on cells and nets, input delays of 6 ns (max) and 0.5 ns (min), output delays
of 6 ns and 0 ns, sg13g2_buf_4 drivers and 10 fF loads. RETAIN is constrained like the other
inputs and RET like the other outputs, although RETAIN is static in use. CS passes REQ through one gate, so the
input and output budgets share one period.

The die is 110 x 110 um with a core of 75 x 75 um. The first try, a core of 35 x 35 um, stopped
pdngen with PDN-0185 (insufficient width for the straps on TopMetal1), because the platform's grid
places its TopMetal stripes at a pitch of 75.6 um from an offset of 13.6 um. The core was widened
to take them.

| figure | slow | fast |
|---|---|---|
| worst setup slack | 7.419 ns (REQ to CS) | 7.640 ns (REQ to CS) |
| worst hold slack | 0.440 ns (RETAIN to the RET register) | 0.157 ns (SLEEP register to the RET register) |
| slack row figure | 0.440 ns | 0.157 ns |

| figure | value |
|---|---|
| violations after detailed routing | 0 (7 after the first iteration) |
| antenna violations | 0 nets |
| cells | 33, of which 5 flip-flops, 512 um2 (6_report.json) |
| bench on the routed netlist | 0 failures, 0 unknowns, 2108 checks |
| CPU time of the flow | 70.2 s and 74.7 s (user and system) |
| CPU time of the seqtb bench | under 1 s |

Figures from `signoff sim signoff/sram16x16.toml seqflow`, run twice (the
second with another `--out`) on the working tree of 2026-12-25 (commit 411f1a2 with the retention
step's changes), routed layout. Both runs gave the same slacks, violations and bench figures;
only the CPU time differed. Before RET was added, on commit e700db9, the slacks were 0.452 ns
(slow, RST_N removal) and 0.159 ns (fast, the ISO register to itself).

The flow's `make lvs`, which fails as installed, and its `make drc` were not run. The flow's
extraction has one RC corner, which is used at both library corners. The slow library is the
kit's 125 C view, hotter than the specification's 85 C.
