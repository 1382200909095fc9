Resized drawn ring core launching cell 3 before cell 2
======================================================

Seen
----
With the resized stage, the 68 um tail and the reset delay (T6 to T9) that holds cell 2's
feed-forward enables, the extracted core gives 3 mode errors in the ``ring`` bench at tt in the
middle and 3 at the top of the range (``signoff sim signoff/elkvco_ring.toml ring --corner tt
--out build/h4/ring_tt_trim``). The bottom has none. At release ph5 - ph6 crosses 9 ps (middle)
and 34 ps (top) before ph3 - ph4. The schematic core gives no error in the same bench
(``--schematic``), but ph3 - ph4 leads by only 19 ps in the middle and 5 ps at the top.

Cause
-----
The launch order is already marginal on the schematic. Cell 3 takes its feed-forward inputs from
cell 1 with its enables always on, while cell 2's feed-forward enables follow the delayed reset,
so cell 3 can cross first whenever cell 2 starts late. On the drawn core the first step comes
about 460 to 480 ps after the release edge against 230 to 240 ps on the schematic, because the
reset lines, the enables and the phases all carry wiring, and the few ps of lead are lost.

Attempts
--------
The rst_d and rstb_d lines were cut back to start at cell 2, which took their wiring from 15.4
and 13.5 fF to 12.9 and 10.5 fF. The errors stayed (3 and 3), and the lead of ph5 - ph6 grew
by 3 to 4 ps (from 5 and 32 ps in the run before, ``--out build/h4/ring_tt``).

Further attempts
----------------
Each attempt was drawn with the same script, passed LVS, and ran the ``ring`` bench on the
extracted core at tt, ss and ff (steps out of order at the tail gate of 0.65, 0.86 and 1.07 V).

=================================================  ============  ============  ============
Change                                             tt            ss            ff
=================================================  ============  ============  ============
delay inverters twice as wide (2/4 and 1/2 um)     0, 3, not run 3, 3, not run 0, 0, not run
feed-forward enables of cells 2 and 3 delayed      0, 0, 3       0, 0, 3       0, 0, 0
=================================================  ============  ============  ============

The faster delay let ph3 cross before ph1, since cell 2's feed-forward then pushes ph3 up before
cell 1 has launched. Delaying cell 3's feed-forward as well settled the middle of the range, but
at the top ph5 still crossed 20 to 56 ps before ph3 at tt and ss. At the top ph2 falls slowly at
release, because cell 1's pull-down must first empty its stack node, which floats near VDD in
reset, while ph1 rises through the PMOS at once. ph4 then falls on ph1 alone, and ph5 follows it
before ph3 has risen.

Status
------
The resized stage is not landed. The core keeps the first sizes, which launch in order on the
compact drawing at tt, ss and ff. A launch that holds with the resized stage needs cell 1's
pull-down stack ready at release, for example a precharge of its stack node to ``vt`` that does
not also free cell 2's feed-forward early.

Not landed
----------
The compact drawing is not the landed core, because its faster ring took a clean CI run toward
its time limit (Ring core layout, section Compact drawing).

