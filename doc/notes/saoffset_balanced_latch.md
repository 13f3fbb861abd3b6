# Offset search ending on a balanced latch

The first offset bench printed no figure for 9 of 40 samples at ss and sf (saoffset bench,
schematic).

Cause: the bisection landed within a fraction of a millivolt of the sample's offset, and the latch
was still balanced (SO and SOB both high) when the transient ended.

Fix: each step runs 3 ns, and a latch still balanced at the end ends the search at that input,
which is then the offset within the search step. A latch that never fires at any step still
prints nothing, so a broken amplifier cannot pass.
