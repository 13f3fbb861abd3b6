# Output latch enable that never pulsed

In the first control block QLE never rose in a read (control bench, schematic).

Cause: the pulse was cut by a tap counted from the replica trip, which arrived before the slower
SAE edge had opened it.

Fix: the QLE delay chain starts from SAE, so the pulse always follows the sense decision.
