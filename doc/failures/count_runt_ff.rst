Counter runt at ff with the slow ring
=====================================

Seen
----
The ``alignment`` bench of the README's CI run found 2 decode errors at ff with the tail gate at
0.65 V (period 2.12 ns). The second conversion read 568, 572, 592, 596 and 584 across the sweep of
the count end instead of 568 to 584 in steps of four. tt, ss and the top of the range at ff were
clean.

Cause
-----
The two high codes sit at P = 0 and 4, where the decode takes count_b, so count_b counted one rising
edge of ph2 more than the ring made. This is the runt at the start of the count of design review D5:
in reset ph2 is high, and with the reworked counters and the faster ring core an edge reaches
count_b's first flip-flop around the release at this corner.

Fix
---
Not fixed yet. The row stays on the pending list with this figure. The next step is a
``readout_count`` case that releases the ring at ff with the gate at 0.65 V and records count_b's
first-stage clock around the release.
