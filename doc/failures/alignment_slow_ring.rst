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
Not fixed. The row is on the pending list. The bench needs a period run long enough for three
rises at the slowest corner, and the core needs the faster layout, after which the ring at ss
returns to about 0.09 GHz at the bottom and the present period run suffices.
