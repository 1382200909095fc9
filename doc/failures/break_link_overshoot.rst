Break-link stack nodes above the supply
=======================================

Seen
----
The ``terminals`` bench of the README's CI run found 2.59 V between ``xcore.xring.x1.em_n`` and
ground at ff, on the full-scale falling step, and 2.42 V on ``x2.ef_n``. Every other ring node
stayed under 1.95 V.

Cause
-----
In the two break cells the enable NMOS (``M13`` and ``M17``, gate ``rstb``) is off in reset, while
the input device above it (``M12`` or ``M16``) has its gate high, because the twist at the closure
gives those inputs the opposite of the reset state. The stack node between them floats up to about
VDD less 0.1 V through the input device. When the ring is released, ``rstb`` rises across the
5.4 um enable device and its overlap capacitance lifts the floating node by about 0.6 V before the
enable turns on and pulls it down to the tail. A ring-alone deck at ff (ring core released at the
top of the range) showed 2.41 V on ``em_n`` and ``ef_n``, 2.2 ns into the run.

Attempt
-------
Each delay cell got two long, weak clamps (0.42/2 um, gate ``rst``) from ``em_n`` and ``ef_n`` to
the tail, so that in reset the stack nodes sit well below VDD. In the break cells the input device
fights the clamp during reset, so the reset pull-up of the even output (``M18``) went from 0.42 to
1 um to hold it up. The clamps were placed in all eight cells, where they are idle outside the
break, so that every cell stayed identical.

Measured with a ring-alone deck (tail gate 1.07 V, released after 2 ns and again after a 10 ns
reset):

==================================  ======  ======
Figure                              ss      ff
==================================  ======  ======
``em_n`` peak before (V)            1.68    2.41
``em_n`` peak with the clamps (V)   1.01    1.63
``ph2`` lowest in reset (V)         1.63    1.86
ring period change                  +1.3%   +1.0%
==================================  ======  ======

A clamp of 0.42/1 um held the peak to 1.53 V at ff, but with the original pull-up it let ``ph2``
fall to 1.18 V in reset at ss, which the counter input would have seen as a half level. With the
clamps, the whole converter's ``terminals`` bench at ff put no ring node among the pairs above
1.95 V.

The clamps broke the ring's start (doc/failures/ring_launch_order.rst). Discharged stack nodes let
cell 2's feed-forward inverters, which read across the break, act at once on release, and the
schematic core then launched at ph3 with 3 steps out of order at the top of the range at tt and ss.
The slow discharge of the floating stack node had been holding those inverters back.

Status
------
The clamps were taken out again, and the delay cell is as before. The overshoot stays open on the
pending list (terminal_pairs). A mend that keeps the start needs the feed-forward enables across
the break (``fk`` of cells 1 and 2) released a little after the main enable, so that a clamped
stack node no longer decides the race.

Second attempt with the ring sized for the compact core
-------------------------------------------------------
The ring was sized again for the compact core (doc/failures/ring_hot_top.rst), with input NMOS and
NMOS enables twice as wide. With that sizing and nothing else changed, a parametrised copy of the
schematic core launched at ph3 at ss with the gate at 0.86 and 1.07 V (3 steps out of order in
each), so cell 2's feed-forward race now failed without any clamp.

The feed-forward enables of cell 2 were then driven from a copy of the reset delayed by two
inverters inside the ring core (``rst_d`` from ``rstb``, ``rstb_d`` from ``rst_d``), so its
feed-forward inverters start after its main inverters. Launch runs of 30 ns at the gate voltages
0.65, 0.86 and 1.07 V, with both fine quantizer loads and 8 fF on every phase:

=========================================  ==========  ==========  ==========
Core                                       tt          ss          ff
=========================================  ==========  ==========  ==========
new sizing alone                           not run     3 and 3     not run
clamps (0.42/2 um to ``vt``) alone         not run     3 and 3     not run
clamps and the delayed enables             0, 0, 3     0, 0, 5     0, 0, 0
delayed enables alone                      0, 0, 0     0, 0, 0     0, 0, 0
=========================================  ==========  ==========  ==========

The entries are steps out of order at each gate voltage (at ss only 0.86 and 1.07 V were run for
the first two rows). With the clamps, the stack node of cell 2's feed-forward NMOS starts at
``vt``, so that inverter acts the moment its enable rises and the delay no longer holds it back.

The delayed enables without clamps settled the launch on the parametrised schematic copy, but not
on the drawn core (Resized drawn ring core launching cell 3 before cell 2), so neither change is in
the landed core. The stack nodes of the delayed form still reached 2.53 V at ff on the gate at
0.65 V (``x2.ef_n``), 2.29 to 2.34 V at 1.07 V. With the clamps the peak was 1.94 V at ff and
0.65 V, just under the 1.95 V bound, because ``vt`` itself sits near 1.0 V there and the enable
edge adds about 0.9 V. A clamp to ``vt`` therefore cannot give margin at the bottom of the range
at ff even when the launch is settled. The overshoot stays on the pending list.
