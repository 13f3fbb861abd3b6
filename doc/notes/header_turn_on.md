# Header slow to turn on

With the 400 um header, a starved 0.3/2 um pull-down left its gate at 0.52 V 37 ns after SLEEP
fell at ss 85 C, so VDDP took 27 ns to ramp and the wake sequence had no margin (header bench,
schematic).

Cause: the gate charge of the larger header was slewed by a device sized for half of it.

Fix: a shorter starved pull-down (0.3/0.6 um) starts the slew, and a self-timed pull-down, enabled
once the gate is below mid-rail, finishes it. VDDP now reaches 95 % in 11 ns at ss 85 C, with an
inrush peak under 1 mA.

The header was later made 450 um at L 0.30 um for its off-current (doc/notes/header_size.md). The
starved pull-down is now 0.15/0.13 um, since the lv NMOS leaks about seven times more a micrometre
at L 0.6 um than at L 0.13 um, and VDDP reaches 95 % in 11.3 ns at ss 85 C and 11.6 ns at ss -40 C
(header bench, schematic, working tree of 2026-12-25).
