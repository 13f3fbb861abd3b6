Design review
=============

The plan of sram16x16 was reviewed twice by reading only, before any circuit existed, then the
first cut was reviewed with runs of its benches, and the plan for the drawn column was read once
more. The change to the replica row was reviewed on its own, the drawn column, the model and the sequencer were reviewed with runs, and so was the repaired macro. Each row below is a case that held, with its fix and the test or run that covers it.
Results name the run that made them and say schematic, model or extracted.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Replica cells switched from WLEN skip the decoder and wordline delay, so SAE fires with
       almost no bitline split.
     - serious
     - The replica row is a decoder row of its own (a NAND2 and a driver 1.5 times a row's), and
       the replica bitline in control.sp takes RWL. The dummy wordline cells of the first cut
       were removed (F1).
     - read bench prints split_mv at the SAE edge, extracted columns: 211.0 mV at ss -40 C and
       213.0 mV at ss 85 C, 203.3 mV at sf (doc/notes/replica_split.md).
   * - R2
     - The boost ratio ignores the unisolated sense amplifier and the drain of the written cell,
       so fs overshoots -200 mV and sf stays above -100 mV.
     - serious
     - PMOS isolation on SAI in writes; plate fall behind the footer inside write_driver.sp;
       Cb set from transistor runs with the written cell attached, and set again on the
       extracted bitline (1.64 x 1.64 um, 4.30 fF).
     - write bench (vneg_mv, vpg_max_v), flipping and non-flipping writes, extracted column:
       vneg_mv -123.7 (sf) to -170.1 (fs), vpg_max_v 1.490 at fs, at all five corners
       (clean-clone run of commit 87facee); -119.6 to -173.7 mV at the crossings
       (doc/notes/crossings.md).
   * - R3
     - A cell that has not flipped feeds the floating boosted node, so a DC margin of 50 mV
       leaves a sample almost no time to flip.
     - serious
     - wmargin also runs a transient write of the same sample with the real footer, capacitor
       and plate edge.
     - wmargin bench (flip_time_ps, flip_ok) and the row write_flip: 100 samples at sf all
       flip (extracted column, clean-clone run of commit 87facee); in 20 samples of `signoff
       sim` at sf they flip 309 to 346 ps after the wordline rises.
   * - R4
     - ISO rising just after a legal edge cuts that cycle short.
     - serious
     - ISO is sampled at CLK in control.sp; the wake sequence ends the last cycle one edge before
       ISO rises.
     - wake bench writes a word at the last ready edge and reads it after wake: 256 bits at
       tt, ss, ff, sf and fs (extracted columns, `signoff sim` of the wake bench at trtol 15, and
       under the co-simulated sequencer at trtol 15 and 30).
   * - R5
     - A short sleep never powers the periphery down, so wake and leakage benches pass on a
       periphery that kept its state.
     - serious
     - The wake bench starts from VDDP and every periphery node at 0 V; ISO resets every state
       element of control.sp; sleep leakage is taken with VDDP at its settled level.
     - wake bench (bits_ok, t_wake_ns), extracted columns: 256 bits and t_wake_ns 61.34 (tt),
       62.25 (ss), 60.90 (ff), 61.77 (sf), 61.13 (fs); sleep bench at ff: 1.043 uA (extracted
       columns, clean-clone run of commit 87facee).
   * - R6
     - The whole macro is about 2,900 devices, and a 64-cycle run can exceed the CPU budget.
     - serious
     - Only macro benches run the macro; write, wmargin and saoffset run the column or a block.
     - CPU time of every bench in doc/notes/cpu_time.md: the checkerboard takes 21 to 22
       CPU minutes a corner against the 15-minute budget, and the whole CI run is estimated at
       180.5 CPU minutes in the clean-clone run of commit f1cee3d against 160; still open, on the
       pending list as cpu_budget.
   * - R7
     - A 100 um header droops VDDP by 90 to 120 mV at the 6 mA peak.
     - moderate
     - Header about 200 um, sized at ss 85 C (power_header.sp).
     - header bench (r_on_ohm, droop_mv), by `signoff sim` (no row of `signoff run` reads
       it): 10.4 ohm and 62.6 mV droop at a 6 mA load at ss 85 C, 8.6 ohm at ss -40 C, off-current
       392 nA at ff (schematic). In the macro's first write VDDP stays 27 to 53 mV below VDD
       across the corners (checkerboard bench, vddp_min_v, schematic).
   * - R8
     - Isolation devices and layout imbalance take the sense-amplifier offset past its 6 mV
       share.
     - moderate
     - Budget of 9 mV sigma, latch devices at L 0.3 um or more (sense_amp.sp); drawn ABBA with
       dummies, every finger with diffusion of its own (doc/notes/sense_amp_layout_offset.md).
     - saoffset bench on the extracted amplifier with the extracted bitline's 25.5 fF, 100
       samples: sigma 6.09 mV at tt, 6.22 at ss, 6.02 at sf, means -6.2, -7.4 and -6.8 mV.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - A controller that registers CS presents a cycle at the edge after READY fell, where ISO
       is still low, and ISO then cuts it short.
     - serious
     - The wake-up sequencer gates CS with READY and holds a request until an edge where READY
       is high.
     - seqtb bench, RTL and model at tt: CS equals REQ and READY and ISO never rises at an edge
       where READY was high, at every edge; a write at the last ready edge and a read held through
       sleep both correct; 0 failures of 779 checks (commit e700db9, doc/notes/sequencer.md);
       wake bench with rtl/wake_sequencer.sv co-simulated in Icarus: the first read's request is
       held from 180 ns, CS reaches the macro only after the edge at 190 ns where READY rises,
       and the read at 210 ns moves every output (t_wake_ns printed at all five corners,
       doc/notes/checkerboard_sequencer.md).
   * - S2
     - Read stability is never run with mismatch, so a weak access device and a strong
       pull-down can flip a cell on read at fs.
     - serious
     - readstab bench, one bitcell with mismatch at fs 85 C, at 1.08 and 1.32 V; the rows
       read_margin_mean and read_margin_sigma and the goal read_margin_4sigma_mv.
     - readstab bench, 100 samples at fs 85 C: 181.8 mV mean and 13.0 mV sigma at 1.08 V
       (129.7 mV at mean minus 4 sigma), 201.4 mV and 13.4 mV at 1.32 V (schematic).
   * - S3
     - The write mismatch run sets its own wordline pulse and level, and a sample that fails
       its transient write can still report a good DC margin.
     - serious
     - wmargin takes the wordline at VDDP less its 60 mV droop budget, and the wordline width
       (1.61 ns) and wordline-to-BOOST delay (0.50 ns) that the checkerboard bench prints for
       the macro's first write at sf; the row write_flip fails on any sample that has not
       flipped when the wordline falls.
     - wmargin bench (flip_ok) and the row write_flip: 100 of 100 samples flip at sf; write
       margin 291.0 mV mean, 17.8 mV sigma, 219.9 mV at mean minus 4 sigma (schematic).
   * - S4
     - At first power-on nothing resets the control block unless ISO is high.
     - serious
     - The sequencer resets to SLEEP 0, ISO 1, READY 0, and releases ISO only after VDDP has had
       a full clock period; every macro bench starts with ISO high.
     - seqtb bench: 0 unknowns after a reset from x with unknown inputs, ISO released at the
       second edge after reset and after SLEEP falls (RTL, commit e700db9); the same bench on the
       routed netlist, 0 failures and 0 unknowns (seqflow).

Findings of the review of the first cut
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - Supply current 189.9 uA at tt against 150 uA, with no bench saying where it goes.
     - serious
     - The energy bench feeds each block from its own branch. The 16 dummy wordline cells, which
       conducted about 1 mA while RWL was high, were removed; the read wordline ends at SAE; the
       data registers are clock gated; the delay chains are one line of four long-channel
       inverters; the amplifier's pairs were halved (doc/notes/supply_current.md).
     - power bench at tt, extracted columns: 138.7 uA (row supply_current). Energy bench at tt,
       schematic columns: 2.85 pJ a read, 3.01 pJ a write. The plan's 100 uA is not reached.
   * - F2
     - The column bench misses a read at ss, because its sense and latch times are fixed at
       typical values.
     - serious
     - The column bench runs the extracted column from the macro's control, decoder, header and
       output latch, and judges each read on Q (doc/notes/column_bench_ss.md).
     - column bench, extracted column: bits_ok 4 at tt, ss, ff, sf and fs. signoff counts the
       row column_write_read as met on the schematic only, since those four blocks have no
       layout, so it stays on the pending list.
   * - F3
     - Nothing relates the weakest cell's split at SAE to the amplifier's offset.
     - serious
     - readyield bench: two reads of cells 4 sigma weak in read current (wordline 80 mV low at
       the column) against an offset of 36 mV applied at the column's ports, with the control's
       own timing; rows read_yield and read_yield_offset of the project's configuration.
     - readyield bench, extracted columns: 2 of 2 at ss and sf, offset applied 37.0 and 36.6 mV
       against 32.3 mV needed, QLE closes 281 ps after the latch flips
       (doc/notes/read_yield.md).
   * - F4
     - CI takes 275 CPU-minutes, about 140 minutes on a machine of 2 cores.
     - serious
     - The checkerboard, which judges bits, runs at trtol 30 (KLU), and so does the wake bench
       under the sequencer, after a stop at sf at trtol 30 had sent it back to trtol 15; the wake
       time moves under 0.1 % against the sign-off's step control. saoffset and wmargin take longer
       steps where side-by-side runs moved their figures by under 1 %. Looser settings (trtol 50
       and 100, reltol 1e-3) stop on a Newton runaway in the kit's PSP at some corner.
     - Each bench's time points, iterations and CPU time in doc/notes/cpu_time.md, three
       attempts in doc/attempts/: 180.5 CPU minutes in the clean-clone run of commit f1cee3d, not
       met, on the pending list
       as cpu_budget; the clean-clone `.ci/run` prints its own CPU time.
   * - F5
     - The crossings of the specification's range are not run.
     - moderate
     - `make crossings` runs each block's shortest bench at ss, and at the crossings of
       corners/crossings.toml: ff at 1.08 V 85 C, sf at 85 C, fs at -40 C, the boost capacitor's
       high case with ff at 1.32 V and its low case with ss at 1.08 V.
     - doc/notes/crossings.md lists every run; all blocks work at every crossing and every row
       that the benches carry is met.
   * - F6
     - control.sp and row_decoder.sp define the same gates twice.
     - minor
     - cells/gates.sp holds the inverter, NAND2, NAND3 and NOR2; both blocks include it.
     - control and decoder benches at every crossing, and every macro bench.

Cases of the review of the drawn column's plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - A weak cell at ss latches wrong while a yield row that compares split with offset
       passes, since QLE closes before the amplifier decides.
     - serious
     - Read yield is judged on Q (F3). QLE stays open from SAE to the first tap of the delay
       line, two long-channel stages after the replica trip. The replica load was set again on
       the extracted bitline.
     - readyield bench at ss and sf (rows read_yield, read_yield_offset), and split_mv of the
       read bench on extracted columns at every corner (doc/notes/replica_split.md).
   * - P2
     - An offset search on the whole extracted column, 100 samples at three corners, costs
       about 75 CPU-minutes.
     - serious
     - The amplifier is a drawn cell of its own inside the column, listed with its layout, and
       the offset search runs on it with the extracted bitline capacitance as its load.
     - saoffset bench, extracted amplifier, 3.4 s a sample: sigma 6.09, 6.22 and 6.02 mV at tt,
       ss and sf (row sa_offset).
   * - P3
     - The footer fault patches cells/write_driver.sp, which no longer reaches the simulation
       once the column is extracted.
     - serious
     - tests/faults/footer_polarity.patch makes the same slip in cells/write_driver.sp and in
       layout/column.py, so LVS still matches and the extracted column carries the fault.
     - `signoff run --only faults` on both configurations: boost_level catches it in
       sram16x16, and LVS catches the missing bitline via of
       tests/faults/precharge_bitline_via.patch in column.
   * - P4
     - Children dropped from the macro's list would leave the benches that run one of them
       alone without their subcircuit.
     - moderate
     - The bitcell, precharge, write driver and replica cell stay listed with no layout of
       their own; the column and the amplifier are listed with theirs.
     - readstab runs one bitcell as a schematic, and the energy bench its own split copy of the
       schematic column; write and wmargin run the extracted column and saoffset the extracted
       amplifier. Both configurations' runs find every subcircuit.


Cases of the review of the replica row
--------------------------------------

The replica row now leads the wordlines (a NAND2 and a stronger driver in place of a row's NAND3),
its 16 dummy cells are gone, SAE is one gate from the replica bitline, and the read wordline ends
at SAE. This change to the plan was reviewed on its own, by reading the circuits and notes and by
short control, readyield and saoffset runs on the extracted columns at ss and sf. The wake, read
and checkerboard benches were not rerun for it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - Mismatch in the decoder's NAND3 rows against the replica row's NAND2, and in the 16
       replica cells, is in no bench, and at ss the split loses about 1.2 mV for each ps of
       extra lead. With every device of both rows and the replica cells at 4 sigma in the
       direction that hurts, readyield at ss read 1 of 2 (48.2 mV at SAE for the weak cell);
       with those sources combined to 4 sigma it read 2 of 2 at 68.3 mV, and QLE's margin fell
       from 281 to 185 ps.
     - minor
     - None. The failing case stacks three 4-sigma events, and the readyield bench's linear sum
       of a 4-sigma-weak cell and a 4-sigma offset (about 97 mV) covers cell, offset and
       timing skew together by root-sum-square (about 82 mV, an estimate that was not run). A
       replica select with a row's own NAND3 stack would remove the skew between the two
       gates, and is the fix if a row is ever made for it.
     - readyield at ss with device offsets as series gate sources (review runs, not in CI);
       readyield at ss and sf without them, CI.
   * - V2
     - doc/notes/qle_pulse.md said that QLE's delay chain starts from SAE. QLE is SAE and not
       tap1, and tap1 is two long-channel stages after the trip inverter, so the window shrinks
       by SAE's lag behind the trip (77 ps at ss -40 C). Nothing fails: the window is 0.446 ns
       at ss and 0.283 ns at fs -40 C.
     - minor
     - The note now describes the gate as built.
     - control bench at the crossings (doc/notes/crossings.md).
   * - V3
     - The comment on the replica sense inverter said that it trips early on the falling line.
       At ss -40 C it trips with RBL near 0.14 V, close to SAE, because the line's gate
       capacitor leaves inversion below its threshold and the line then falls fast. The replica
       timing therefore follows that capacitor's threshold and the precharge level more than
       the wire of the 25 fF bitline, and a wire corner of +15 % would cut the split by about
       10 % by estimate.
     - minor
     - The comment now says what the inverter does. No wire corner is run, since the extraction is
       nominal; the split keeps 203 mV at sf.
     - control bench at ss (review run); read bench split_mv at ss, CI.

Cases checked and found sound in that review: the address racing WLEN when all four address bits
change between reads (the old wordline peaks at 0.5 mV at ss and 0.7 mV at fs 85 C), the end of
the read (WL falls 261 ps after SAE at ss, the bitline swings 560 mV, precharge returns 2.9 ns after
CLK), SAE's 195 ps edge at ss -40 C (offset sigma 5.34 mV with 50 ps edges against 5.38 mV with
250 ps ramps, 30 samples), the write path (wordline high 1.443 ns and BOOST 0.870 ns after it at
sf, vneg -125.4 mV), and ISO (SAE and RWL below 0.1 V under ISO, and RWL clamped from VSS).

Findings of the review of the drawn column, the model and the sequencer
-----------------------------------------------------------------------

The drawn and extracted column, the model with its bench, the sequencer with its flow and the
datasheet were reviewed with runs of commit 61aa65b. G4, G5 and G8 belong to the later steps
(retention rail, drawn periphery, assembled macro) and stay open here, and so do H1 to H4 of the
review of those steps' plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - The model's agreement row cannot fail on the model's own equations: the replica
       capacitance was worked back from the control run's RWL-to-trip time, and Q is timed by
       QLE. With the cell current cut to one fifth, model_read_access still passed at 0.04 %.
     - serious
     - The replica line's capacitance comes from a charge step, the transistor read has no
       parameter taken from it, and the model's split at SAE is held to the transistors' by the
       row model_split. A planted slip in the model bench, the trip-to-SAE delay scaled by the
       wrong prefix (tests/faults/model_trip_delay_prefix.patch), is a fault of the configuration.
     - model bench at every corner (model_read_access, model_split) and the fault check, CI. The
       review's case run once at ss: model_split missed at 79.8 %, model_read_access still met at
       0.18 % (doc/notes/model.md).
   * - G2
     - The model's boosted level, flip level and sleep levels are constants, and its write check
       compares a level never above 0 V with a flip level of +0.15 V.
     - moderate
     - Boosted level from a boosted-write run, flip level from a bitcell ramp, sleep current,
       VDDP capacitance and settled level from operating points, all at the corner; a write fails
       in the model when the boost does not reach the flip level within the wordline pulse.
     - model bench at every corner, CI; tests/cases/model_write_pulse.sv and
       model_sleep_decay.sv in the tests.
   * - G3
     - SAE and SAI come from two gates whose sizes set which rises first; a lead of SAI had
       already lost a weak read at ss, and the offset bench ramps both from one source.
     - serious
     - SAI is SAE delayed by an inverter and a NAND2 in a read (sense_timing in control.sp), and
       the offset bench drives the amplifier through the same subcircuit
       (doc/notes/read_timing.md).
     - control bench at every corner: SAI 67 to 158 ps after SAE (schematic control, commit
       e3a2302); saoffset on the extracted amplifier, 100 samples, commit e3a2302: sigma 7.55,
       7.19 and 7.36 mV at tt, ss and sf (row sa_offset); readyield at ss and sf (rows
       read_yield, read_yield_offset), CI.
   * - G4
     - The drawn amplifier's SAE gate bar runs under SN's Metal2 track only, which gives a
       systematic offset of about -5.5 mV.
     - moderate
     - Open: the amplifier is redrawn with the column for the retention rail, with SAE brought
       in symmetrically. With SAE from the control's own gates the means are -3.1 to -3.6 mV.
     - saoffset means, CI.
   * - G5
     - A user misses setup and hold, pin capacitances, access time against load, the wake
       inrush and a Liberty view; the sequencer's SDC assumes 0 ns hold and 6 ns setup at the
       macro.
     - moderate
     - Open: belongs to the macro's assembly and views, after the periphery is drawn.
     - none yet.
   * - G6
     - Comments and notes disagree with the runs: the write driver's capacitor, the amplifier's
       sigma, the decoder's wordline load, three sets of sf wordline figures, and a pending row
       that no longer exists.
     - minor
     - Corrected in write_driver.sp, sense_amp.sp, row_decoder.sp, benches/wmargin.sp,
       doc/notes/replica_split.md and doc/notes/write_pulse_width.md; the wmargin bench takes the
       sf wordline figures of the checkerboard run named in its deck (1.410 and 0.694 ns, sf,
       commit e3a2302).
     - the runs named in each comment and note.
   * - G7
     - The power bench never flips a cell while it averages, and the energy figures come from
       a schematic run of an older commit.
     - serious
     - Every write in the power bench's window writes the inverse of its word, and the deck
       prints idd_ua only if all 64 cells flipped; the energy bench runs the extracted column cell
       with the supplies split at the macro's level (doc/notes/flipping_writes.md).
     - power bench at tt (row supply_current), CI: 146.1 uA on commit e271f66; energy bench at
       tt (doc/notes/flipping_writes.md). The sense gates of G3 had raised the current to
       151.2 uA (J1).
   * - G8
     - The replica bitline's load is a MOS gate while the real bitline is extracted metal, so
       the split follows the NMOS threshold, and no wiring corner is run.
     - moderate
     - Open: the control block with a drawn replica bitline and a metal or cap_cmim load, with
       read and readyield at the worst wiring, belong to the drawn periphery.
     - none yet.
   * - G9
     - The read wordline falls about 0.4 ns after SAE at ss, so the 0-side bitline swings 530 mV
       where 211 mV was needed.
     - moderate
     - One gate on the replica line ends WLEN and raises SAE two gates later; faster WLEN and
       wordline pull-downs (doc/notes/read_timing.md).
     - control bench at every corner (bl_swing_mv): 259 mV at ss, 262 at sf, 307 at tt, 329 at ff,
       344 at fs (schematic control, commit e3a2302).
   * - G10
     - CI took 236 to 243 CPU minutes, about CI's whole limit on 2 cores; the wake bench
       repeated sixteen whole-array reads at five corners.
     - serious
     - The power-down and wake-up are the tail of the checkerboard under the co-simulated
       sequencer, and the separate wake bench left CI: 14 % fewer iterations. Open all the same:
       the clean-clone run of commit beef5ee took 232.0 CPU minutes at 27 ms an iteration
       against 22 ms in the run of 5c0bdb2 on the same iterations (pending row cpu_budget, K5).
     - the clean-clone `.ci/run`, doc/notes/cpu_time.md.
   * - G11
     - doc/column.png is too small to read a device in.
     - minor
     - The picture shows the column upright beside close-ups of the amplifier and a bitcell pair
       (layout/column_png.py).
     - `make layout-png`.
   * - G12
     - The macro benches start with `uic`, so the periphery powers up in every access bench, and
       at sf the run stopped at 2.67 ns when the array started from the checkerboard.
     - serious
     - Every macro bench starts from an operating point with the cells and latches held by their
       initial conditions, and stops without figures unless that point holds them and VDDP
       (doc/notes/bench_start.md); the power-up is left to the wake-up.
     - `make starts` on commit e3a2302: the checkerboard at all five corners from both initial
       contents, 512 and 256 bits in all ten runs, the same wake time to 0.1 ps
       (doc/notes/bench_start.md); CI.
   * - H1
     - No clamp holds VSSA inside a fixed window at every corner.
     - moderate
     - Open: retention rail.
     - none yet.
   * - H2
     - CI would run past 120 minutes on 2 cores once the rail and the periphery add their rows.
     - serious
     - The wake-up is the tail of the checkerboard (G10); the rail and the periphery pay for
       their runs within 200 CPU minutes.
     - the clean-clone `.ci/run`, doc/notes/cpu_time.md.
   * - H3
     - The plan's leakage budgets could not be reached, and the header's 392 nA is most of the
       total.
     - moderate
     - Open: retention rail, with the header brought to 0.2 uA.
     - none yet.
   * - H4
     - The footer is sized at the wrong temperature, and its cost shows in the split, not in the
       access time.
     - moderate
     - Open: retention rail, footer sized at ss 85 C and judged on the split and read_yield.
     - none yet.

Cases found in the runs of the repairs
--------------------------------------

The clean-clone CI run of commit 3ac8c43, the first with the read sense gate of G3 and G9, failed
on two items. Both are repaired here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - J1
     - Supply current 151.228 uA at tt against at most 150 uA (row supply_current missed), from
       142.33 uA before the sense gates; SAI's NAND2 of 5 and 10 um switched its own load and 32
       isolation gates in every cycle.
     - serious
     - The four gates of sense_timing at half size; the timing moved by less than the review's
       aims (doc/notes/sense_timing_current.md).
     - power bench at tt (row supply_current), CI; control, read, readyield and saoffset runs of
       commit e3a2302 in that note.
   * - J2
     - The planted replica load fault (tests/faults/replica_load_length.patch) no longer failed
       read_yield: with the wordline ended by the sense gate the patched macro read the weak cell
       right at ss and sf, at 82 mV of nominal split.
     - moderate
     - Row read_split holds the read bench's split at SAE to the plan's 200 mV at ss at both
       temperature ends, from the read access runs, and the fault's entry names it
       (doc/notes/model.md, planted faults).
     - fault check, CI: the patched read at ss gave split_mv 82.1 (commit 3ac8c43).

Findings of the review of the repaired macro
--------------------------------------------

The repaired macro was reviewed with its clean-clone CI run, two runs of the read yield bench and
the block benches at the crossings. The design held in every case that was run; K1 to K3 and K5
are repairs of the checks and records.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - K1
     - The read yield bench's offset was driven by an inverted copy of the weak wordline, which
       falls right after SAE since the wordline ends at the sense gate. SAI isolates the
       amplifier about 180 ps after SAE at ss, and the wordline was back at its low level 60 ps
       before that, so the amplifier decided its last 60 ps or more with no offset.
     - moderate
     - The wordline's buffered copy is held from SAE until precharge returns, and the bench
       prints the offset at SAE and at SAI's rise; read_yield_offset takes the smaller
       (doc/notes/read_yield.md). Both weak reads stay right, so the design is unchanged.
     - readyield at ss and sf, CI of commit beef5ee: 2 of 2, offset 35.9 mV at SAE and 36.0 mV at
       SAI at ss, 35.8 and 35.9 mV at sf, split at SAE 123.0 and 118.8 mV (extracted columns).
   * - K2
     - doc/notes/crossings.md was made before the read was ended by the sense gate, and its
       control rows and smallest margin were figures of the earlier circuit.
     - minor
     - `make crossings` on commit d910c25, and the note made again from that run.
     - doc/notes/crossings.md: every block works and every row is met at every crossing; the
       output latch flips 326.3 ps before QLE closes at fs cold, the smallest split at SAE is
       211.0 mV at sf hot (column bench, extracted column).
   * - K3
     - The model writes whenever the boosted bitline is below the cell's flip level, which holds
       at every corner, so its write check could not fail; the one failing test used a negative
       flip level that no corner has.
     - moderate
     - The model needs the wordline until the cell has flipped: T_CLK_FLIP_NS, the earliest
       wordline fall with which the transistor write still takes, bisected by the model bench at
       each corner; a cell with a negative flip level waits for the boost (doc/notes/model.md).
     - tests/cases/model_write_pulse.sv at the tt flip level, `make test`; `make
       model-write-cut` at tt, sf and fs: a wordline cut 100 ps before the flip is lost and one
       cut 200 ps after it is written, on the transistors and in the model alike.
   * - K4
     - The model's read access is a sum of the control block's delays, into which the cell's
       current does not enter.
     - none
     - No repair. In a self-timed read a weak cell narrows the split at SAE rather than delaying
       SAE, and the model's split, held by its own row, carries the cell's current.
     - model bench, row model_split, CI.
   * - K5
     - The same checkerboard took 22 ms an iteration in one clean-clone run and 29 to 33 ms in
       others, so the CPU minutes of CI moved from 182 to 275 with no change of the circuit.
     - moderate
     - doc/notes/cpu_time.md gives each clean-clone run's CPU minutes with the checkerboard's
       iterations and milliseconds an iteration and what else ran on the machine, and the pending
       row cpu_budget gives the latest run's figure.
     - the clean-clone `.ci/run`, doc/notes/cpu_time.md: commit beef5ee with nothing else on the
       machine, 232.0 CPU minutes, checkerboard 67,045 to 70,670 iterations a corner at 27.0 to
       27.3 ms an iteration.

Findings of the review of the retention rail and the drawn periphery
--------------------------------------------------------------------

The plan for the retention rail and the drawn periphery was read against the netlists and DC runs
of one cell and of single devices at the five corners (H1 to H4), and the plan for the assembled
macro and its views was read against the column's layout script with three columns abutted and
checked by the kit's DRC deck (M1; M2 to M5 belong to the periphery and the assembled macro, which
are not built yet).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - H1
     - No clamp holds VSSA in a 0.2 to 0.4 V window at every corner: the off pull-ups feed the rail
       whatever its level and the off footers sink part of it.
     - moderate
     - No window. The footers' off-current counts as part of the clamp, VSSA is recorded at every
       corner from operating points of the whole macro, and the hold margin is taken at each
       corner's settled VSSA (doc/notes/retention.md).
     - sleep bench, row sleep_modes at every corner (VSSA in retention 141.5 to 243.5 mV, working
       tree of 2026-12-25, extracted columns); holdmargin bench, rows retention_hold_mean and the
       goal retention_hold_4sigma_mv at every corner.
   * - H2
     - The rail's benches push CI past 120 minutes on a 2-core machine.
     - serious
     - The wake-up is the tail of each corner's checkerboard run, and the rail adds short runs
       only: the sleep bench's three modes from operating points with a 2 ns transient each, and
       the hold-margin bench at about a second a sample. The whole run stays over its budget, on
       the pending list (cpu_budget).
     - the clean-clone `.ci/run`, doc/notes/cpu_time.md.
   * - H3
     - The leakage budgets could not be reached: the off pull-up and the high node's access device
       do not see VSSA, and the header alone leaked 392 nA at ff.
     - moderate
     - The array in retention is held to 65 % of light sleep, and the header is 450 um at L 0.30 um
       (188 nA off at ff, ramp 11.6 ns at ss -40 C). Its on-resistance at ss 85 C is then 15.0 ohm
       against the 10 ohm budget, and the droop measured at each corner's peak current stays within
       60 mV (doc/notes/header_size.md).
     - model bench, row retention_share at ff (64.5 %); header bench, rows header_off_current and
       header_wake_ramp; sleep bench at ff, row sleep_leakage (stretch, 0.692 uA in retention) and
       sleep_leakage_aim (0.6 uA, not met, pending).
   * - H4
     - The footer was sized at the wrong temperature, and its cost shows in the split at SAE and
       in read yield rather than in the access time.
     - moderate
     - The footer is 5 um at L 0.13 um, sized at ss 85 C, and read yield and the split are judged
       at ss at both temperatures with the footers in place.
     - column bench, row footer_drop (5.32 and 5.98 mV at ss -40 and 85 C, extracted column, CI of commit b81ac43);
       readyield at ss 85 C, rows read_yield_hot and read_yield_offset_hot (2 of 2, 34.4 mV, CI);
       read_split at ss at both temperatures; planted fault rail_footer_gate.
   * - M1
     - The drawn column could not be abutted: TopMetal1 came within 0.17 um of the edge, DW was a
       Metal3 bar across the column, and plain abutment joined VDDP to the neighbour's VSS.
     - serious
     - The column is drawn for mirrored abutment: every rail and shared line meets its mirrored
       neighbour, TopMetal1 stays 1.23 um inside each edge, and DW, WEN and BOOST leave the column
       on Metal4 tracks of their own, 0.25 um short of the side edges. The boost capacitor was set
       again from the extracted bitline (1.67 um, 4.45 fF) (doc/notes/column_abutment.md).
     - signoff/column.toml: DRC and LVS of the column and of three abutted columns
       (column_array); write bench at five corners, rows boost_level and access_stress.

Findings in use
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - WE, A or D held high in power-down fed VDDP through the input registers' transfer gates:
       401 uA at ff (sleep bench, 82198b2).
     - serious
     - Registers take D on gates only, through a clocked inverter.
     - row sleep_inputs_high, every corner.
