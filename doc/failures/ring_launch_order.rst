Drawn ring core launching at ph3 at ss
======================================

Seen
----
With the phase tracks ordered ph1, ph3 ... ph15, ph2, ph4 ... ph16 and the stack clamps M19 and
M20 in every cell, the extracted core gave 3 mode errors in the ``ring`` bench at ss with the tail
gate at 1.07 V (no errors at tt). At release ph3 crossed 23 ps before ph1. Meanwhile ph1 - ph2
stalled between -0.08 and -0.03 V for about 0.3 ns while ph3 - ph4 rose through zero.

The schematic core with the same delay cell gives the same 3 errors there, with ph3 crossing
95 ps before ph1 (``signoff sim signoff/elkvco_ring.toml ring --corner ss --schematic``), and 3
errors at the top of the range at tt as well. The schematic core with the delay cell as it was
before the clamps (M18 at 0.42 um) gives none in the same bench at ss, with 1062 steps at the top.

Cause
-----
Cell 2 reads its feed-forward inputs across the break. At release those inverters fight its main
inverters, so ph3 - ph4 starts close to its crossing. In the drawn core ph3's track lay beside
ph1's and ph4's beside ph2's, so the launching edges coupled straight into cell 2 and pushed it
across first.

Fix
---
The track order is cut at ph2 and ph4 with a track on vss between them, and ph1 runs on top,
beside ph16 only: ph3, ph5 ... ph15, ph2, shield, ph4, ph6 ... ph16, ph1. Every track still lies
between phases that switch the same way one step apart. With the clamps, the extracted core then
gave no mode error at tt, ss or ff, but ph1 crossed only 14 ps before ph3 at ss at the top of the
range. The schematic core with the clamps still launches at ph3 at tt and ss, so the race
belongs to the delay cell and must be settled there before the clamps return.
