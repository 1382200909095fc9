Compact ring core past the CI time limit
========================================

Seen
----
The compact drawing of the ring core was landed with the steps that the continuous-count check
allows on it (80 ps at tt and ss, 20 ps at ff, doc/simulation.rst), with the counter flops clocked
from a restored output (commits 1fd536d and a4bf7c6). A clean ``.ci/run`` of a4bf7c6, started at
05:13 UTC on 2026-12-21, had 48 conversions done after 27 minutes, at 133 to 209 s of CPU a
conversion at tt, 103 to 190 s at ss and 284 to 352 s at ff, on course for about 130 minutes
against the 120 after which a run does not land. It was stopped.

Cause
-----
The cost of a conversion follows the number of ring transitions in the 80 ns window, because the
truncation error, not the largest step, sets most time points while the ring runs. The compact
drawing runs about 1.5 times as fast as the first drawing, and at ff its segments need 20 ps (30
and 40 ps shortened them by 2.4 to 2.9%), so the larger step at tt and ss saved little and ff cost
more than before.

Fix
---
None yet. Commit d834b85 put the first drawing back, with its steps of the earlier rule, and its
clean CI run took 5,518 s. The compact drawing returns once a lever that cuts the time points of a
running ring passes the continuous check at every corner (looser truncation control, bypass, fewer
idle tap-switch devices: doc/simulation.rst, section Cost). The counter change stays, since it
also holds on the first drawing (alignment at ff, -40 C: 0 decode errors in that CI run).
