Design review
=============

The plan of sram16x16 was reviewed twice by reading only, before any circuit existed. Each row
below is a case that held for the plan, with its fix and the test or run that covers it. Results
name the run that made them and say schematic, model or extracted.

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
     - A seventeenth decoder row drives RWL through a dummy wordline of 32 access gates
       (row_decoder.sp), and the replica bitline in control.sp takes RWL.
     - read bench prints split_mv at the SAE edge: 424 mV at ss -40 C and 416 mV at ss 85 C;
       checkerboard bench: 512 bits at tt, ss, ff, sf and fs (schematic).
   * - R2
     - The boost ratio ignores the unisolated sense amplifier and the drain of the written cell,
       so fs overshoots -200 mV and sf stays above -100 mV.
     - serious
     - PMOS isolation on SAI in writes; plate fall behind the footer inside write_driver.sp;
       Cb set from transistor runs with the written cell attached.
     - write bench (vneg_mv, vpg_max_v, plate_fall_ps), flipping and non-flipping writes:
       vneg_mv -129.1 (sf) to -176.9 (fs), vpg_max_v 1.497 at fs, plate fall 19 to 34 ps, at
       all five corners (schematic).
   * - R3
     - A cell that has not flipped feeds the floating boosted node, so a DC margin of 50 mV
       leaves a sample almost no time to flip.
     - serious
     - wmargin also runs a transient write of the same sample with the real footer, capacitor
       and plate edge.
     - wmargin bench (flip_time_ps, flip_ok) and the row write_flip: 100 samples at sf all
       flip, 201 to 266 ps after the wordline rises (schematic).
   * - R4
     - ISO rising just after a legal edge cuts that cycle short.
     - serious
     - ISO is sampled at CLK in control.sp; the wake sequence ends the last cycle one edge before
       ISO rises.
     - wake bench writes a word at the last ready edge and reads it after wake: 256 bits at tt, ss, ff, sf and fs
       (schematic).
   * - R5
     - A short sleep never powers the periphery down, so wake and leakage benches pass on a
       periphery that kept its state.
     - serious
     - The wake bench starts from VDDP and every periphery node at 0 V; ISO resets every state
       element of control.sp; sleep leakage is taken with VDDP at its settled level.
     - wake bench (bits_ok, t_wake_ns): 256 bits and t_wake_ns 61.3 (tt), 62.2 (ss), 60.8 (ff), 61.7 (sf), 61.1 (fs); sleep bench at ff: 1.078 uA with VDDP
       settled at 77 mV (schematic).
   * - R6
     - The whole macro is about 2,900 devices, and a 64-cycle run can exceed the CPU budget.
     - serious
     - Only macro benches run the macro; write, wmargin and saoffset run the column or a block.
     - CPU time of every bench in doc/notes/cpu_time.md: the checkerboard takes 21 to 22
       CPU minutes a corner against the 15-minute budget, and the whole CI run is estimated at
       about 203 CPU minutes against 160; still open, on the pending list as cpu_budget.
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
     - Budget of 9 mV sigma, latch devices at L 0.3 um or more (sense_amp.sp).
     - saoffset bench, 100 samples: sigma 5.32 mV at tt, 5.12 at ss, 5.27 at sf (schematic).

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
     - not built yet: the sequencer and its bench are on the pending list.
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
       a full clock period; until it exists, every macro bench starts with ISO high.
     - not built yet: the sequencer reset row is on the pending list.
