# Replica cells without a defined state

With both replica bitlines on the replica line, the operating point left the replica cells
balanced at 0.555 V. Later the cells held 0 only through an .ic, so a cell that powered up
holding 1 would not discharge the line and the cycle could hang (control bench, schematic).

Cause: a plain bitcell has no port that ties its state.

Fix: replica_cell.sp is the bitcell with the gate of its Q-side pull-down tied to VDD, so Q is 0
from power-up without any initial condition. The replica bitline in control.sp and the dummy
wordline in row_decoder.sp use it.
