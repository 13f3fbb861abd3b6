# Output latch enable that never pulsed

In the first control block QLE never rose in a read (control bench, schematic).

Cause: the pulse was cut by a tap counted from the replica trip, which arrived before the slower
SAE edge had opened it.

Fix: QLE is SAE and not tap1, where tap1 is two long-channel stages after the replica trip
inverter. The pulse opens with SAE, so it always follows the sense decision, and closes at tap1,
so its width is the line's delay less SAE's lag behind the trip (77 ps at ss -40 C). It is
0.446 ns wide at ss and 0.283 ns at fs -40 C (control bench, doc/notes/crossings.md).
