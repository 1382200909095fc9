Ring sweep too short at ss on the drawn core
============================================

Seen
----
``make blocks`` on a fresh clone of 6300b8f failed at ss. In the ``ring_sweep`` deck the third
rising crossing of ph1 over ph2 was not found at 0.60 and 0.65 V on the tail gate, so those two
points gave no frequency. The tt run passed.

Cause
-----
The runs were 90 ns at 0.60 V and 50 ns at every other point, which held three periods of the
schematic and compact cores. The landed first drawing is slower. At ss it runs at 14.3 MHz at
0.60 V and 35.0 MHz at 0.65 V, so three periods take about 210 and 86 ns.

Fix
---
The deck runs 300 ns at 0.60 V and 150 ns at 0.65 V. With those windows ``signoff sim
benches/blocks/ring.toml ring_sweep --corner ss`` gave every point, with 3 and 4 whole periods at
the two slowest points, and no step out of order. The same command at tt, on a fresh clone of
cd12a45, also passed with the longer windows: no step out of order, and a step spread of 30.3% at
the bottom, 26.8% at the middle and 25.6% at the top of the sweep.
