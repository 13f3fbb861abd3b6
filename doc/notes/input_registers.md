# Input registers in power-down

The always-on logic that drives the macro may leave WE, A0..A3 and D0..D15 at either level while
the periphery is off, since the wake-up sequencer gates CS alone. Every one of these pins reaches
transistor gates only. A pin on a diffusion inside the VDDP well would not do: with VDDP down, a
PMOS whose gate sits on a collapsed clock conducts, and a pin at VDD forward-biases the junction of
its drain to the well and powers the periphery from the pin.

The registers are gate_dfr (cells/gates.sp). The master takes D through a clocked inverter that is
open while CK is low, so its node m1 is the complement of D. D drives the outer devices and CK and
its complement the inner ones. The master loop is nor(m1, R), which holds a captured 0 while R is
high, and the slave takes the loop's inverter output, so Q equals D and R clears both latches.
CLK and CS reach the gates of the clock buffer, the clock gate and the cycle flag, and ISO, SLEEP
and RET are on VDD.

m1 is charged from VDDP rather than from the pin, and every data register's master follows D
between writes, so that charge is part of the supply current at 50 MHz, 149.39 uA at tt (power
bench, CI of commit ff1411f).

The sleep bench takes light sleep and retention a second time with WE, A and D at VDD and CS and
CLK low (doc/notes/retention.md), and the row sleep_inputs_high holds the current from VDD and into
the pins to within 10 nA of the same mode with every input low, at every corner. `make
sleep-cs-high` runs the same bench with CS high as well.

| corner | excess, WE, A and D high (row) | into the pins, retention | excess with CS high as well | into the pins, retention, CS high as well |
|---|---|---|---|---|
| tt | 0.152 nA | 0.138 nA | 0.173 nA | 0.161 nA |
| ss | 0.011 nA | 0.011 nA | 0.013 nA | 0.013 nA |
| ff | 2.10 nA | 1.34 nA | 2.22 nA | 1.56 nA |
| sf | 0.034 nA | 0.028 nA | 0.038 nA | 0.033 nA |
| fs | 0.91 nA | 0.68 nA | 0.98 nA | 0.78 nA |

The excess is the larger over light sleep and retention of the current from VDD and the pins less
the mode's current with every input low. The first two columns come from the CI run of commit
ff1411f, the last two from `make sleep-cs-high` on the same commit; extracted columns. Most of the
excess is the pins' gate leakage, and the rest is the change of the periphery's leakage from VDDP
with the registers' inputs high.
