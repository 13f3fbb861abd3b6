# Wordline raised while ISO rises

After WLEN was moved to the last gate before the wordline driver, the decoder bench at ss put a
wordline at 792 mV and RWL at 936 mV 1 ns after ISO rose, where it must stay below 100 mV (decoder
bench, ss, schematic; iso_ok 0). At tt it passed.

Cause: the bench starts a WLEN pulse at the same moment as it raises ISO. WLEN now reaches the
wordline through two gates, not five, so the row rose before the minimum ISO inverter, with the
enable input of 17 rows on it, had closed the row gates.

Fix: the ISO inverter in the decoder is 1.2/1.2 um. The same bench at ss then gives iso_ok 1 and
4.5 mV on the idle wordlines. In the macro no cycle is in flight when ISO rises, since ISO is
sampled at CLK and the sequencer lowers READY one edge before.
