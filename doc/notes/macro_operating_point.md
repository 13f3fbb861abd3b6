# Macro operating point at -40 C

The first read bench stopped at ss and tt -40 C with 'timestep too small' in the operating
point, after gmin and source stepping had failed, and at 85 C it ran with 2.5 mA of supply current
at the operating point (read bench, schematic).

Cause: the operating point had to solve 256 bitcells, 16 output latches and the control
flip-flops with nothing to break their symmetry, so many of them sat balanced at mid-rail.

Fix: every macro bench gives each bitcell and output latch an initial state and starts from 0 V
on every other node (uic), with ISO held for the first 15 ns so the control block is reset while
VDDP ramps up behind the header. No operating point is solved, except in the sleep bench, whose
settled VDDP needs one and which runs at 85 C.
