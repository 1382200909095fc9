Drawn ring core slowed by coupling between its phase tracks
===========================================================

Seen
----
The first drawn ring core carried 27.0 to 29.3 fF of extracted wiring on each phase, 14 to 22 fF
of it to other phases. In the ``ring`` bench at tt with the tail gate at 0.65 V it made 89 phase
steps in the 80 ns window (0.070 GHz), against 355 steps (0.277 GHz) for the schematic core with
no wire estimates (``signoff sim signoff/elkvco_ring.toml ring --corner tt``, with and without
``--schematic``).

Cause
-----
The phase tracks ran in order (ph1 beside ph2, ph3 beside ph4, and so on) at a 0.68 um pitch, so
most tracks lay beside the complementary output of the same cell. Those two switch in opposite
directions at the same instant, and their 7 fF of coupling counted about double. The static gate
nets (the enable tie-offs, ``rst`` and ``rstb``) also had tracks in the channel, which made every
phase vertical cross six more tracks.

Fix
---
- Odd phases run below even phases, so each phase track lies between phases that switch the same
  way one step earlier and one step later.
- The static gate tracks run over their own rows, out of the channel.
- The phase pitch went from 0.68 to 1.0 um, and the three tail tracks share heights with phase
  tracks beyond the row.

The core then carried 20.4 to 23.6 fF on each phase and made 149 steps (0.116 GHz) in the same
run. A 1.4 um pitch gave no further gain, because the verticals grew as much as the coupling fell.
The launch fix (doc/failures/ring_launch_order.rst) later added a track on vss to the channel,
and the phases now carry 21.4 to 24.7 fF.

Attempts
--------
Three remedies have been run against this fault, and none brings the segments to 16 codes.

1. Odd phases below even phases, static gates out of the channel, 1.0 um pitch (above): 89 to
   149 steps at tt with the gate at 0.65 V.
2. A 1.4 um phase pitch: no gain, because the verticals across the channel grew as much as the
   coupling fell.
3. Driving the load instead of cutting it. The tail's fingers were widened by a factor k and its
   degeneration shortened by 1/k in a copy of the extracted netlist, so that the tail passes k
   times the current at every gate voltage, and the ``ring`` bench was run on that copy
   (``signoff sim`` of a scratch configuration with the copy as the ring core's netlist). The
   main and feed-forward inverters were also widened by 1.5 and 2 in two of the runs.

   ========================  ===================  ===================
   Tail (k), inverters       Steps at tt (0.65,   Steps at ss (0.65,
                             0.86, 1.07 V)        0.86, 1.07 V)
   ========================  ===================  ===================
   1 (drawn core)            144, 376, 593        43, 239, 443
   2                         233, 554, 829        83, 372, 627
   2.5                       265, 613, 894        98, 416, 672
   3                         292, 660, 938        111, 451, 702
   2.5, inverters 1.5x       254, 602, 912        91, 400, 697
   2.5, inverters 2x         241, 577, 885        84, 378, 672
   3, inverters 2x           266, 625, 950        96, 413, 725
   ========================  ===================  ===================

   The bottom of the range gains nearly k, but the upper half gains only 1.25 to 1.3 times at
   k = 2.5 and 3, because the tail runs out of drain voltage at the top. The ring, fine quantizer and
   counters of the bench drew 471 uA at tt with the gate at 1.07 V on the drawn core, 695 uA at
   k = 2 and 761 uA at k = 2.5, so power would allow k = 2.5. Scaled by the gain of the upper half, the top segment at tt
   (12 codes in CI) would reach about 15.5 codes. The bottom segment at ss (7 codes) would reach
   11 to 16, between the gain of the bottom half and that of the bottom point. Wider inverters
   gained nothing and put 3 steps out of order at the launch at the top of the range. The tail was
   therefore left as it is.

Open
----
The segments stay short (12 codes at tt, 7 at ss and 12 at ff in CI), and the row is on the
pending list with that figure. The load has to come down by about half, which needs a new
floorplan: a compact stage whose devices share diffusion instead of one guard ring each, or two
rows of four cells facing a shared channel, so that no phase track spans more than two stages.
