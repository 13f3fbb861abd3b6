# Bitline split at SAE above its budget

The real bitline split when SAE fires is 380 to 490 mV against a budget of 200 mV (control bench,
schematic: 471 mV tt, 417 mV ss, 491 mV ff, 378 mV sf).

Cause: a nominal cell discharges the bitline at about 1.9 mV/ps at tt, and the three stages from
the replica trip to SAE take about 125 ps, which alone is about 240 mV. Twelve replica cells and a
high-threshold sense inverter did not close the gap.

Fix: none yet. The read is correct and fast (SAE 1.07 ns after CLK at tt, 1.72 ns at ss), so the
cost is read energy and a few hundred picoseconds of access time. Closing it needs a replica row
that leads the real rows, which is a change to the plan and gets its own review.
