Step bench timed out in CI
==========================

Seen
----
In the README's CI run the ``step`` bench gave no figure at tt and ff: signoff stopped it after its
60 minutes, although each of its conversions takes about 3 to 5 minutes.

Cause
-----
Every bench of a run waits for one of eight lock-file slots (``build/ngspice_slots``). A waiting
conversion polls the slots, so the bench that asks most often, here the conversion bench with 68
runs at tt, takes most of the slots that come free, and the step bench waited for most of the hour.

Fix
---
Every bench of signoff/elkvco.toml now has 115 minutes, which is longer than the whole of CI, so a
bench can only time out when CI does. The step bench, run alone at tt and ff, gave 0.333 and 0 LSB.
