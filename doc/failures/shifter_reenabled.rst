Gated clock shifter counted after the stop
==========================================

Seen
----
The first lean clock shifter (a five-transistor comparator with a gated tail and an output
inverter) read 73 and 72 instead of 17 and 16 at 200 MHz in the ``readout_count`` deck at ff, and
count_b was still rising 10 ns after the enable had closed.

Cause
-----
With the enable low and the clock low, the tail's common node floats. Each rising phase turned its
input device on and shared the sense node's charge with the common node, which pulled the sense
node low enough to raise the clock. The clock then switched the tail back on through the device
that keeps it on while the clock is high, and the shifter ran on as if enabled.

Fix
---
Two series PMOS, gated by the enable and the clock, hold the sense node at VDD once the enable is
low and the clock has fallen. A pulse that has started still ends normally, since the holder is off
while the clock is high. The shifter has ten transistors against the first cut's fifteen.
