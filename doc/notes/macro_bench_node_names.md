# Macro benches on the extracted column

With the column listed with its layout in the macro's configuration, the read bench stopped at its
first line of initial conditions, `.ic v(xsram.xcolumn0.xcell0.q)`, with '.ic syntax error', at ss
-40 and 85 C (`signoff sim signoff/sram16x16.toml read --corner ss`, extracted column).

Cause: the extracted column is flat, so the cell's node is xcell0_q. signoff renames
xdut.x1.n to xdut.x1_n only for instances of an extracted cell written in the deck itself (the
column and write benches pass), not for columns inside the macro's subcircuit. Every generated macro
bench (checkerboard, read, wake, sleep, power) sets its cells this way.

Fix: tools/macro_bench.py writes the extracted names (xsram.xcolumnN.xcellK_q) for the macro
benches, and the schematic names for the energy bench, whose columns are built from the schematic
blocks. The read bench at ss then ran at both temperature ends (tacc_ns 2.307 at -40 C, extracted
columns).
