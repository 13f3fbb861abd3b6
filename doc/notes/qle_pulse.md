# Output latch enable that never pulsed

In the first control block QLE never rose in a read (control bench, schematic).

Cause: the pulse was cut by a tap counted from the replica trip, which arrived before the slower
SAE edge had opened it.

Fix: QLE is SAE and not the delay line's tap, which is counted from the replica trip inverter.
The pulse opens with SAE, so it always follows the sense decision, and closes at the tap, so its
width is the line's delay less SAE's lag behind the trip. With the tap at the second stage of the
line it is 0.743 ns wide at ss and 0.593 ns at ff (control bench, doc/notes/read_timing.md); at
the first tap, once SAE came two gates after the read sense gate, it was only 0.33 ns at ss.
