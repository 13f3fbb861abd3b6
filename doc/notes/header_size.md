# Header too weak at 200 um

The header at 200 um and L 0.13 um measured 15.8 ohm and 95 mV of droop at 6 mA at ss 85 C,
and 680 nA of off-current at ff 85 C (header bench, schematic).

Cause: the planned 10 ohm at 200 um was about 1.6 times optimistic for sg13_lv at ss 85 C, and
L 0.13 um has a poor on/off ratio for a switch that spends most of its life off.

Fix: 400 um at L 0.18 um in 80 fingers, which gives 10.4 ohm and 63 mV at ss 85 C. L 0.18 um has
about 2.5 times the on/off ratio of L 0.13 um. The off-current at ff 85 C is 392 nA, still above
the 0.2 uA share of the leakage budget. The total stays inside the 1 uA stretch figure only if the
array and the other always-on logic keep below their shares, which the sleep bench shows.
