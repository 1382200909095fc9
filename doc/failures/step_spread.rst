Unequal step times from the counter load on ph1 and ph2
=======================================================

Seen
----
With its real readout loads the first ring core spread its 16 step times by 27 to 53% at tt
(``ring`` bench), and the redesigned core by 45 to 52%. With 3 fF on every phase and nothing else,
the redesigned core spreads them by under 0.4% at tt and ff (``ring_sweep`` block deck). Once 5 fF
more is put on ph1 and ph2 alone, the spread is 29 to 31% at tt (``ring_steps`` block deck).

Cause
-----
The ring itself is uniform. Every phase drives one main and one feed-forward input, and every
inverter carries the same enable devices. The only unequal load is the counter clock. The two
clock shifters sense ph1 against ph2 and ph2 against ph1, each with a 2 um nfet_01v8 input pair,
so ph1 and ph2 each carry two 2 um gates. Their load acts like more than 5 fF, since the real
loads spread the steps further than the 5 fF deck does. The redesigned core has less capacitance
on each phase than the first cut, so the same load unbalances it more.

The steps into ph1 and ph2 are slow, and so is the step whose feed-forward input comes from ph2.
In the ``ring_steps`` deck at tt with the tail gate at 0.86 V, the step from ph15 to ph1 takes
119 ps and the step from ph3 to ph5 takes 112 ps, against a mean of 100 ps. The pattern repeats
in every period, so every segment holds the same uneven codes and calibration cannot remove them.

Fix
---
Not made yet. Equal dummy loads on the other 14 phases remove the spread, but at 5 fF each they
cost about 22% of the slope at the same tail current (scratch run with 8 fF on every phase, ss at
the top of the range), which breaks the slope target. The spread follows the extra load, about 6%
for each fF of plain capacitance (8% with 1.25 fF in the same scratch runs), so the fix belongs in
the counters. Clock shifter input pairs a quarter of the present width would leave roughly 10 to
13%, and a load of about 1 fF on each of the other 14 phases would take up most of the rest for
about 5% of the slope. That change is in the readout block, and the ring core keeps its port list.
It is not applied yet, and the mismatch run adds to the spread (doc/failures/step_spread_mismatch.rst).
