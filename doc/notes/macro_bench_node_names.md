# Macro benches on the extracted column

With the column listed with its layout in the macro's configuration, the read bench stopped at its
first line of initial conditions, `.ic v(xsram.xcolumn0.xcell0.q)`, with '.ic syntax error', at ss
-40 and 85 C (`signoff sim signoff/sram16x16.toml read --corner ss`, extracted column).

Cause: the extracted column is flat, so the cell's node is xcell0_q. signoff renames
xdut.x1.n to xdut.x1_n only for instances of an extracted cell written in the deck itself (the
column and write benches pass), not for columns inside the macro's subcircuit. Every generated macro
bench (checkerboard, read, wake, sleep, power) sets its cells this way.

Fix: not made here, since the generator belongs to other work. The same read deck with the names
written as xsram.xcolumnN.xcellK_q, run by hand at ss -40 C, gave tacc_ns 2.375 and a split of 301
to 303 mV at SAE, in 210 s of one thread. The generator must write the extracted names; the item
is on the pending list.
