# Boost before the bitline is discharged

A write bench that raised BOOST 20 ps after the wordline failed to write: the footer opened
while the 0-side bitline was still at +160 to +220 mV, the capacitor coupled from there, and the
cell did not flip (write bench at sf, schematic).

Cause: the pass device needs about 0.26 ns after WEN to take the bitline to 50 mV at sf, and the
boost only adds its step to whatever level the floating node has.

Fix: control raises BOOST from the replica bitline's trip, which comes after the driven bitline
is near ground. The write bench keeps BOOST 0.45 ns after the wordline.
