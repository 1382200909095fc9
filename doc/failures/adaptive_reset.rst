Adaptive reset level too low at high current
============================================

Seen
----
In the first ring core the reset diode was a PMOS in series with a PMOS switch. At a tail gate of
1.25 V (tt) the tail node sat at 0.26 V in reset but at 0.50 V while running, so the first steps
after release would have been faster than the rest.

Cause
-----
The series switch dropped 0.25 V at 173 uA, so the diode saw less than the full supply.

Fix
---
The diode's drain stays on the tail node, and its gate is switched instead: joined to the drain in
reset through a transmission gate, held at VDD while the ring runs. With a 6 um diode the reset
level is within 80 mV of the running level at tt and within 25 mV at ss cold over the whole range
(``ring_sweep`` deck).
