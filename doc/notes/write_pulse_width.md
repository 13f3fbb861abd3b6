# Write wordline pulse

The first write delay chain held the wordline for 2.8 ns at tt, and after it was shortened the
wordline was high for 1.60 ns at sf and 1.95 ns at ss, against a budget of 1.5 ns at sf (control
bench, schematic).

Cause: the chain was four long-channel inverters (L 0.5 um) from the replica trip to the end of
the wordline enable, followed by ten inverters that waited for the wordline to fall through the
five gates of the old decoder.

Fix: the wordline enable now enters the last gate before each wordline driver, so a wordline
falls two gates after WLEN, and the write ends once RWL has fallen rather than after a fixed chain.
The same four long-channel inverters time both BOOST (after two) and the end of the wordline
(after four). In the macro at sf (checkerboard bench cut after its first write, schematic) the
wordline is high for 1.338 ns and BOOST rises 0.757 ns after it, with VDDP at least 1.0577 V.

The wmargin bench took these two figures then. Its 100 mismatch samples at sf (schematic) all
flipped, 200.6 to 266.0 ps after the wordline rose, before BOOST. Write margin with assist: mean
291.0 mV, sigma 17.8 mV, mean minus 4 sigma 219.9 mV, the same as with the first cut's 1.61 ns
and 0.50 ns. The boosted level in that bench is -117.3 to -123.8 mV.

## Figures of the present macro

The bench's comment and this note had drifted apart (1.363 and 0.782 ns in the deck, 1.338 and
0.757 ns here, 1.392 and 0.700 ns in the control bench). The wmargin bench now takes the figures
of one named run: the checkerboard at sf on commit e3a2302, extracted columns with the schematic
periphery (`make starts`, the run from the inverse, which is the committed deck), where the
wordline is high for 1.410 ns, BOOST rises 0.694 ns after it, and VDDP stays at 1.061 V or more.
The control bench at sf on the same commit, with one schematic column, gives 1.391 and 0.700 ns.
The write margin rows of the CI run are taken with these edges.
