# Delay line nodes shorted to data pins

In the first run of the new control block the read never ended: the first tap of the delay line
stayed low, QLE stayed open for 19.6 ns and the write that followed got no BOOST (control bench at
tt, schematic).

Cause: the inner nodes of the delay line were named d1 and d3. ngspice does not tell case apart in
node names, so they were the data pins D1 and D3 of the control block, and the bench's data sources
held them.

Fix: the nodes are line1 and line3. No node inside control.sp shares a name with a port.
