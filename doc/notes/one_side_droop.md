# Dip of the 1-side bitline in a write

In a write the bitline that stays high dips about 144 mV before the cell flips, at sf and fs
(write bench, schematic).

Cause: the cell's read current on that side works against the 0.3 um keeper until the cell flips.

Fix: none needed. The line recovers before the boost and stays within 7 mV of VDDP while the
boost is applied, so the keeper was left at 0.3 um to keep the junction load on the bitline low.
