Alignment bench stopped at ss on the drawn core
===============================================

Seen
----
In the README's CI run the ``alignment`` bench exited at ss before its sweep. The period run of the
bottom of the range found one ph1 rise (at 68.8 ns) and no later one, and ``period_ns`` refused to
time the period. tt, ff and ff at -40 C gave 0 decode errors.

Cause
-----
The drawn ring core is 2.3 to 2.8 times slower than its schematic (doc/failures/ring_track_coupling.rst).
At ss with the tail gate at 0.65 V it runs at about 0.034 GHz, a period near 29 ns, so the count
holds fewer than three periods. The bench times the period over ``PERIOD_RISES`` (3) rises of ph1
starting 5 ns after the second release, which a period that long cannot supply.

Fix
---
The bench now measures each of the first four ph1 rises of the period run on its own and times the
period over the rises that it finds, which must be at least two in order (``alignment.period_ns``,
with tests of a ring that fits two rises and of a run with one). The core still needs the faster
layout (doc/failures/ring_track_coupling.rst).

The bench was then run alone at ss (``signoff sim signoff/elkvco.toml alignment --corner ss``). The
bottom of the range gave two rises and a period of 28.57 ns, the top 2.86 ns, with 0 decode errors at
both ends and a counter gate 0.27 steps after the latches' decision. The README's CI run gave the
same figures at ss.
