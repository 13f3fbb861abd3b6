# Supply current

The macro draws 142.3 uA at tt, 50 MHz, alternating reads and writes in which every write flips
every bit of its word, against the specification's 150 uA and the plan's budget of 100 uA (power
bench of commit 92abaca, extracted columns). The power bench's earlier writes flipped nothing, and
on them the macro drew 138.7 uA with the replica gate at 4 x 2.6 um. The first cut drew 189.9 uA in
the power bench on the schematic. The plan's 100 uA is not reached. doc/notes/flipping_writes.md
gives the present stimulus and the energy of each block on extracted columns.

The sections below record the runs on the earlier stimulus, whose writes flipped nothing.

## Where the energy goes

The energy bench (tools/macro_bench.py, build_energy) runs the power bench's stimulus on a copy of
the macro that the generator builds from cells/sram16x16.sp and cells/column.sp, with every block
fed from its own branch of VDD or VDDP through a bench ammeter. A block's energy is the charge that
its branches draw times VDD, since VDDP's charge comes from VDD through the header. Read and write
are the last write and read cycles of the run, 20 ns each with the clock's falling edge and the
input changes. Between cycles is the average current from 6 ns to 9.5 ns after the read's clock
edge, when no node moves. The power bench's idd_ua comes from the macro itself, not from the copy.

| block | read before (pJ) | read after (pJ) | write before (pJ) | write after (pJ) | between cycles before (uA) | between cycles after (uA) |
|---|---|---|---|---|---|---|
| control | 1.283 | 1.278 | 1.342 | 1.555 | 0.081 | 0.114 |
| row decoder | 1.255 | 0.146 | 2.099 | 0.174 | 0.056 | 0.010 |
| precharge | 0.770 | 0.637 | 0.495 | 0.467 | 0.227 | 0.232 |
| write drivers with boost | 0.040 | 0.000 | 0.836 | 0.877 | 0.026 | 0.007 |
| sense amplifiers | 0.260 | 0.285 | 0.012 | 0.001 | 0.001 | 0.001 |
| output latches | 0.301 | 0.289 | 0.001 | 0.001 | 0.041 | 0.049 |
| array | 0.000 | 0.000 | 0.000 | 0.000 | 0.006 | 0.006 |
| header | 0.000 | 0.000 | 0.000 | 0.000 | 0.006 | 0.007 |
| total | 3.909 | 2.636 | 4.783 | 3.075 | 0.444 | 0.426 |
| average current | | | | | 181.5 uA | 119.4 uA |

Energy bench at tt, schematic. Before is the first cut with the halved sense amplifier (commit
8f8a70a, whose cells are those of 84a17ae), after is commit 9bffae3.

## Causes and fixes

- The dummy wordline of the replica row carried 16 tied cells with both bitlines at VDD. Their Q
  side is held at 0, so each conducted about 60 uA from VDD while RWL was high, 1 mA in all: 1.1 pJ
  of a read and 1.9 pJ of a write, which lasts longer. The dummy cells are gone, since the 16
  replica cells of the control block already give RWL the gate load and wire of a wordline
  (doc/notes/replica_split.md).
- The read wordline stayed high 0.56 ns after SAE and the read bitline fell to ground. The
  wordline now ends with SAE (155 ps after it at tt, 245 ps at ss), and the read bitline swings
  about 0.8 V at tt, including the charge that the amplifier's low node takes from it when its
  isolation opens at the end of the cycle.
- The 16 data registers were clocked at every edge. A latched clock gate now clocks them only in a
  write (about 0.25 pJ a read). In a write the bench changes every data bit, so the registers and
  the DW lines cost about 0.3 pJ there.
- The delay chains of 26 inverters and four long-channel stages are now one line of four
  long-channel inverters (0.05 pJ a cycle). Their slow edges drive minimum gates only; the crowbar
  current that the first cut's review suspected was not found to matter.

## What is left

The control block is now the largest share, 1.28 pJ a read and 1.56 pJ a write. Its own six
column lines (PRE_N, WLEN, SAE, SAI, QLE, and WEN with BOOST in a write) carry 65 to 110 fF each,
gate load of 16 columns measured by charge plus 14 fF of estimated wire, and cost about 0.5 pJ a
cycle at the least. The sense path from the replica bitline is built from wide single gates for
speed, and WLEN now drives the 17 row gates of the decoder itself.

The write drivers take 0.88 pJ a write, 55 fJ a column, and the precharge 0.47 pJ a write, which is
the boosted bitline brought back from about -0.15 V to VDDP. Neither block is changed here. The
100 uA budget needs about 0.5 pJ a cycle more; the control's line drivers, the write driver and the
read bitline swing are where it can come from.

## Extracted columns

With the columns extracted, each bitline is 25 fF against 7.8 fF, and the replica line's gate
capacitor had to grow to keep about 200 mV of split at SAE (doc/notes/replica_split.md). The
energy bench then kept schematic columns, since it split the column's supply by block, so it
showed the replica's cost but not the bitlines'. It now runs the column cell itself, extracted, and
meters the array and the column periphery apart (doc/notes/flipping_writes.md).

| figure | before | after |
|---|---|---|
| control, read | 1.278 pJ | 1.454 pJ |
| control, write | 1.555 pJ | 1.709 pJ |
| precharge, read | 0.637 pJ | 0.719 pJ |
| read, total | 2.636 pJ | 2.852 pJ |
| write, total | 3.075 pJ | 3.011 pJ |
| average current, energy bench (schematic columns) | 119.4 uA | 122.6 uA |
| average current, power bench (extracted columns) | | 138.7 uA |

Energy bench and power bench at tt, `signoff sim signoff/sram16x16.toml energy power --corner tt`.
Before is commit 9bffae3 as above; after is this revision. The energy bench's copy of the macro
carries schematic columns, so the 16 uA between the two benches includes the drawn bitlines and
the drawn column's wiring; it was not split further.

## The column drawn for abutment

With the column drawn again for abutment, the power bench gave 150.33 uA at tt, over the 150 uA
limit, against 146.13 uA before (CI run of commit 3a95d30, extracted columns). Cause: DW, WEN and
BOOST now leave each column on a Metal4 track of their own, so a column loads them with 8.64, 8.90
and 5.76 fF against 6.0, 5.51 and 3.72 fF before (column_loads bench at tt, extracted). Over sixteen
columns that is about 0.15 pJ more a write, some 3 uA at 25 MHz of writes. Fix: the wordline
enable's NOR gate has 8 um pull-ups in place of 12 um. Its two inputs switch every cycle, and the
smaller gates took the current to 148.85 uA (power bench at tt, working tree of 2026-12-25). WLEN
then rises later, so the read's split at SAE fell from 226.0 to 214.2 mV at ss 85 C and the read
access rose from 2.611 to 2.635 ns at ss -40 C (read bench), both inside their limits.

## Input registers on gates

With every input register taking D through a clocked inverter (doc/notes/input_registers.md), each
data register's master node is charged from VDDP as D moves between writes, and the macro draws
149.39 uA at tt (power bench, CI of commit ff1411f, extracted columns, each Q on a kit
sg13g2_inv_1 with no wire) and 180.1 uA at ff (`signoff sim` of the power bench on the same commit).
