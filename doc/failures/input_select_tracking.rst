Input select loses its boost on a rising step at ss
===================================================

Seen
----
The ``input_step`` deck at ss, -40 C, with ``input_select`` built exactly like a tap switch, left
the bus at 1.164 V two conversions after a step to 1.35 V. The held values gave a slope of 0.50
instead of 0.69, and the first conversion after each step was 54 to 62 LSB off.

Cause
-----
A tap switch sees a fixed tap, but the select must follow VIN every conversion. Its bottom plate
was lifted only by an LVT device with its gate at VDD, which cannot raise the plate above about
VDD less one threshold (1.16 V at ss cold). On a rising step the gate-discharge device (gate at
VIN, source at the bottom plate) turned on and drained the boosted gate, and the gate transfer PMOS
then had too little gate drive to restore it. The select ended as a source follower.

Fix
---
A static boost cannot follow a moving input, so the select is now a second ``bootstrap_switch``,
clocked from ``trk_vin`` through four inverters at L 0.3 um. Its capacitor is recharged in every
hold, and it opens a few gate delays after the sampling switch, so the sample is taken while VIN
still drives the bus. The ``input_step`` deck at ss then held 0.646, 0.852 and 1.059 V at 0.75, 1.05
and 1.35 V (slope 0.687, offset 0.131 V), and the first conversion after each step was within
0.08 LSB of the settled one. A gate-discharge device driven from VIN, or one more device lifting the
bottom plate from the boosted gate, did not help, because the discharge still wins the race.
