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
and the phases now carry 21.4 to 24.7 fF. The drawn core is therefore still far slower than the
schematic. This is open, and the remedies are listed in doc/ring_core_layout.rst.
