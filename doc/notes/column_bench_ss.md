# Column bench reads at ss

At ss the extracted column reads both values in the right direction, but SO and SOB are only 0.24
and -0.19 V apart 0.3 ns after SAE, where the bench samples them, so bits_ok is 2 (column bench,
extracted, ss). The other four corners give 4.

Cause: the bench's timing is fixed at typical values. The split at SAE is 163 mV at ss on the
extracted bitline, and the amplifier at -40 C needs more than 0.3 ns to resolve it. The same run
sampled 0.4 ns after SAE gives 0.85 and -0.75 V and bits_ok 4, and 0.5 ns gives 1.08 and -1.07 V.

Fix: none in this cut. The bench keeps its stimulus until the macro's own control drives it, and
column_write_read at ss is on the pending list.
