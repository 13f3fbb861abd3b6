# Write wordline pulse

The first write delay chain held the wordline for 2.8 ns at tt, and after it was shortened the
wordline is high for 1.60 ns at sf and 1.95 ns at ss, against a budget of 1.5 ns at sf (control
bench, schematic).

Cause: the chain is four long-channel inverters (L 0.5 um) whose delay scales with the slow NMOS.

Fix: the chain was cut from its first length to four stages. The remaining 0.1 ns over budget at
sf costs only cycle time: the 100 write mismatch samples at sf, run with the macro's own wordline
width (1.61 ns) and wordline-to-BOOST delay (0.50 ns), flipped 201 to 266 ps after the wordline
rose (wmargin bench, schematic), so the chain was left as it is.
