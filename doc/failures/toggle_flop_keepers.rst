Top counter bits drifted without keepers
========================================

Seen
----
The twelve-transistor toggle flop counted correctly in the ``readout_count`` deck at ff, but 15 ns
after the stop the top bits of both banks (ca6 and cb6, both zero) read 0.81 V and 0.52 V, which
the deck counts as two invalid levels.

Cause
-----
A flop whose clock stays high holds its precharged node by charge alone. The top bit's clock is
high from the clear to the capture, about 90 ns in service, and at 125 C leakage moved that node
far enough to pull the count output off its rail.

Fix
---
Two weak keepers hold the precharged node while the clock is high: an NMOS (0.42/1 um) to the
clocked foot, gated by the flop's own complement output, and a PMOS (0.42/0.5 um) to VDD with the
same gate. Both are small enough that an evaluating edge overrides them. The flop has 14
transistors against the first cut's 19.
