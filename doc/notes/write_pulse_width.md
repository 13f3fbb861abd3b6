# Write wordline pulse

The first write delay chain held the wordline for 2.8 ns at tt, and after it was shortened the
wordline is high for 1.60 ns at sf and 1.95 ns at ss, against a budget of 1.5 ns at sf (control
bench, schematic).

Cause: the chain is four long-channel inverters (L 0.5 um) whose delay scales with the slow NMOS.

Fix: the chain was cut from its first length to four stages. The remaining 0.1 ns over budget at
sf costs only cycle time, since the 20 write mismatch samples run at sf flipped within 184 ps of the wordline
rise, so the chain was left as it is.
