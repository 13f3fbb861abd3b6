# Extracted bitline heavier than its estimate

The extracted column's bitline is 25.0 to 25.5 fF over the five corners with the sense amplifier
isolated, against 7.8 fF for the schematic without wire loads and about 17 fF with the first cut's
estimate of 9 fF of wire (column_loads bench, extracted and schematic). The read split at the
column bench's fixed SAE time fell from 490 mV to 190 mV at tt, and the boost with the 1.50 um
capacitor reached only -110.3 mV at sf (write bench, extracted column).

Cause: the bitline is 63 um of Metal2, 28 um in the array and 35 um through the precharge, the
write driver and the top of the sense amplifier, over dense Metal1 and under the Metal3 wordlines,
about 0.28 fF/um.

Fix: the boost capacitor is 1.64 um x 1.64 um (4.30 fF), set from the write bench on the extracted
column so that both ends of the window keep about the same margin: -123.7 mV at sf and -170.2 mV at
fs, 1.490 V across the access device at fs. The offset bench loads the extracted amplifier with
25.5 fF on each bitline. The bitline could be shortened by putting the pass devices and keepers at
the top of the write driver and the amplifier next to them; that was not done in this cut.
