Lean counters miss edges at 1.3 GHz at ss
=========================================

Seen
----
The ``readout_count`` deck at ss read 101 and 99 instead of 105 and 104 at 1.3 GHz (count_errors =
4). At 0.2 and 1.0 GHz the counts were right, and at tt and ff they were right at every rate.

Cause
-----
Not yet isolated. The lean cells are slower than the first cut's: the clock shifter's tail is a
single 0.42/0.5 um device switched by the enable, and the flop's input-stage PMOS pair (0.84 and
0.42 um in series) must charge x within half a period, 385 ps at 1.3 GHz, at 1.71 V and -40 C.

Fix
---
Not fixed in this cut. The ring at ss reaches only about 0.74 GHz at the top of the range
(``alignment`` bench), where the counters count correctly, but the deck's 1.3 GHz case stays open
until the shifter's tail and the flop's input stage are widened and the deck passes.
