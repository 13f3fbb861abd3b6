# Boost capacitor sized from a 30 fF bitline

The first boost capacitor, 1.8 um x 1.8 um of cap_cmim (5.15 fF), took the boosted bitline to
-193 mV at tt, and 1.55 um still gave -184.7 mV at fs (write bench, schematic).

Cause: the capacitor was sized from the planned bitline of about 30 fF. The schematic column,
with 16 cells, the precharge, the write driver, the isolated sense amplifier and its estimated
wire, measures about 17 fF, so the coupling ratio was far too high.

Fix: the capacitor is 1.50 um x 1.50 um (3.6 fF). The write bench then gives -129 mV at sf and
-177 mV at fs, so the capacitor alone holds the window and the fixed-swing plate is not needed.
The bitline capacitance must be measured again on the extracted column, and the capacitor set
again from that run.
