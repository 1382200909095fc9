Ring core layout
================

The ring core is drawn by ``layout/ring_core.tcl``, a Magic script that paints every transistor
itself from a table of strips, so that devices of one net share diffusion, and wires them with
local interconnect and metal1 to metal4 on a fixed plan. ``make core`` runs it in
``build/layout`` and writes ``ring_core.mag`` (with one generated cell, the degeneration resistor)
and ``ring_core.gds``. The analog configuration ``signoff/elkvco_ring.toml`` signs off the drawn
core with capacitance-only extraction, and its one row (``ring_start``) runs the ``ring`` bench on
the extracted core.

.. image:: ring_core_layout.png

The picture is ``python3 layout/ring_core_png.py build/layout/ring_core.gds
doc/ring_core_layout.png`` after ``make core``.

The core is 49.06 um by 32.26 um (1596 um2 by the sign-off figure ``ring_core.area_um2``).

Floorplan
---------

The eight delay cells stand in two rows of four, back to back. Cells 1 to 4 run from left to right
in the upper row (row a) and cells 8 to 5 in the lower row (row b), which is row a mirrored about
the middle line, so cell k faces cell 9-k. The ring runs right along row a, down at the right end,
left along row b and up at the left end.

Each row has, from the middle outwards:

- a band of vt local interconnect under a metal1 rail, shared by both rows, with the substrate tap
  (vss) between the bands of the two rows;
- the NMOS strip of each cell, with the poly bars of its enable gates on the rail side;
- the channel, where the phases run on metal2 tracks with vss shields between them;
- the PMOS strip of each cell, with its poly bars on the outer side;
- the well tap under the vdd rail at the outer edge.

A cell is 10.12 um wide. Its PMOS strip holds M5, M1, M2, M6, then M15, M11, M10, M14 and the
reset switch M18, and its NMOS strip the reset switch M9, then M8, M4, M3, M7, then M16, M12, M13,
M17. The enables stand outside, M1 and M10 in three fingers of 7.2 um, M5 and M14 in three of 6 um,
M4 and M13 in three of 1.8 um, and M8 and M17 in three of 1.5 um. The inputs of both inverters
stand together in the middle of the cell, one finger each (2.7 and 2.25 um PMOS, 0.9 and 0.75 um
NMOS), so the pins of a cell lie within about 3 um.
Each input stands over its NMOS partner, and its gate runs across the channel as one poly line.
The outputs o and e join their PMOS and NMOS contacts on a metal1 column between the two inputs
of their inverter. Enable gates and the reset switches tie to metal3 lines over the PMOS strips (vss, rst, rstb)
and in the middle (rstb, rst, vdd).

The tail (T1, four fingers of 8.5 um at 0.18 um), its degeneration, the diode T2 and the switches
T3 to T5 (M1 to M5 of the schematic) form a block about 4 um wide right of the rows. The tail
stands across the middle line with its vt contacts under the vt rail, T3 shares its vt contact,
and the degeneration (3 um long) lies below the tail. The PMOS devices T2 to T5 sit in row a's
well and take their gates from below. A dummy strip (two fingers, every terminal on the rail) stands
at both ends of each row.

Channel and links
-----------------

- Every phase has three pins in the channel: its output column in its own cell and the gates of
  the next cell's main input and of the feed-forward input two cells on. A gate pin is a poly
  contact with a 0.4 um local-interconnect step outwards to its via, and an output pin is a via
  on the output column. Every pin is drawn alike.
- Tracks are 0.14 um of metal2 on a 0.8 um pitch, with a 0.14 um vss shield between every two
  levels and outside the first and last. Tracks of different phases share a level where they do
  not overlap. The levels are chosen from the left for the fewest levels.
- The phases that change rows (ph5 to ph8 at the right end, ph13 to ph16 at the left end) cross on
  metal4 links 1.7 um apart, with vss shields between them. Their slots are ordered for the least
  metal2, and the levels of each row are ordered so that the longest phase is shortest, which
  puts the links near the middle.
- Every phase is then padded to within 1.2 um of the longest (``length_slack``), counting a um
  of link as 1.05 um of track. The padding lengthens the track where its level has room. A phase
  without room takes a wider track instead. The slack lowers the average and leaves the linked
  phases the heaviest.
- Every phase has the same exit: a via2 and a 0.5 um metal3 pad on its output pin, which carries
  its label. The fine quantizer and the counters take all phases from these pads.

Ports
-----

=============  =======  =================================================================
Port           Layer    Place
=============  =======  =================================================================
vdd            metal1   rails at the top and bottom edges, joined on metal4 at the left edge
vss            metal1   column at the left edge, joined to the middle tap and every shield
ph1 to ph16    metal3   exit pad on the output pin of each phase
rst, rstb      metal3   lines over the PMOS strips and in the middle, joined at the left edge
vg             metal1   gate bar contact of the tail, below the tail
=============  =======  =================================================================

Changing the sizes
------------------

Every width of the stage and the tail is in the table ``width`` at the top of the
script. The finger count of a device is the fewest fingers no taller than the limit of its kind
(``finger_limit``) whose width lies on the 5 nm grid, so a new width redraws the strips, the
channel and the links without other edits. To add a device, add its row to ``stage_p`` or
``stage_n``. A device shares the contact of its neighbour when one of its nets meets the
neighbour's, and starts a new island otherwise. Nets that are not ports of the delay cell join on
metal1 straps inside the strip, at levels found by the script. The script stops with a message
when two inputs do not stand over each other, when a strap finds no level, or when a bar contact
finds no place.

The strips set both the width and the height of the core. Added devices widen the cell when they
go along a strip. A copy of the script with the four NMOS inputs and the tail at 1.5 times their
width (1.35, 1.125 and 51 um, with schematics to match) passed DRC and LVS at 1643 um2 and 9.45 fF
a phase, which shows that a resize needs no other edit.

Verification
------------

The figures below come from ``signoff run signoff/elkvco_ring.toml --only drc,lvs,pex,faults`` and
``signoff extract signoff/elkvco_ring.toml ring_core`` on the drawn core.

==========================  =====================================================================
Check                       Result
==========================  =====================================================================
DRC                         no error in the kit's KLayout deck or in Magic's full rules
LVS                         matches the schematic
Extraction                  492 fF of wiring capacitance in all (``ring_core.wiring_fF``)
Area                        1596 um2 (budget 1600)
Planted fault               ``layout_feedforward_swap`` caught by LVS in a patched copy
==========================  =====================================================================

The wiring of each phase is the sum of the capacitor lines of ``build/extracted/ring_core.spice``
that name it, and its coupling the sum of those whose other net is another phase. The vt node
carries 55 fF.

========  ==============  ==============
Phase     Wiring (fF)     Coupling (fF)
========  ==============  ==============
ph1       9.14            1.53
ph2       9.07            1.52
ph3       9.09            1.54
ph4       9.03            1.46
ph5       9.85            1.49
ph6       9.49            1.50
ph7       9.58            1.58
ph8       9.55            1.57
ph9       9.16            1.56
ph10      9.12            1.48
ph11      9.01            1.48
ph12      9.04            1.53
ph13      9.59            1.60
ph14      9.68            1.57
ph15      9.70            1.55
ph16      9.60            1.45
========  ==============  ==============

The phases carry 9.36 fF on average (budget 8 fF), lie within 0.84 fF of each other (budget
1 fF) and couple at most 1.60 fF to other phases (budget 1 fF). The first drawn core carried
23.5 fF, 12 to 17 fF of it to other phases. The linked phases (ph5 to ph8 and ph13 to ph16) are
the heaviest.

The ``ring`` bench on the extracted core made 226, 573 and 894 phase steps in the 80 ns window
at tt with the tail gate at 0.65, 0.86 and 1.07 V (0.177, 0.448 and 0.698 GHz), with no step out of
order, against 144, 376 and 593 on the first drawing (section First drawing) and 354, 888 and 1368
on the schematic core (``signoff sim signoff/elkvco_ring.toml ring --corner tt``, run on this
drawing before it was landed). The core runs at about 0.65 of its schematic's speed. The ring
bench at every corner runs in CI, and the README gives its figures with the run.

Resized stage
-------------

A stage resized for the segments at ss (input NMOS and NMOS enables twice as wide, a tail of
68 um with a 1 um degeneration, and a two-inverter delay of the reset for the feed-forward enables
of cell 2) was drawn with this script at 1584 um2 and 9.18 fF a phase, DRC clean and matching its
schematic. It launched out of order at the top of the range on the drawn core, so it is not the
landed design (Resized drawn ring core launching cell 3 before cell 2).

First drawing
-------------

The first drawing of the core (this script before commit 52375af, "Ring core drawn compact: two
rows of four cells back to back, multi-finger devices, shielded phase tracks") placed the kit's
generated devices, each a single finger in its own guard ring, in one row of eight cells in the
folded order 1, 8, 2, 7, 3, 6, 4, 5, at 147.34 by 51.60 um (7603 um2). It passed DRC and LVS,
and the ``ring`` bench at tt, ss and ff gave no step out of order, but it was much slower than
the schematic. Each phase carries 21.4 to 24.7 fF of
extracted wiring (mean 23.5 fF), of which 12 to 17 fF couples to other phases, and ``vt`` carries
122 fF. The schematic's estimate was 2 fF for each phase.

The same bench on the schematic core (``signoff sim signoff/elkvco_ring.toml ring --corner
CORNER --schematic``, run just after the sign-off run) gives 2.3 to 2.8 times as many steps,
with no mode error either:

=======  ===================  ===================
Corner   Drawn core           Schematic core
=======  ===================  ===================
tt       144, 376, 593        354, 888, 1368
ss       43, 239, 443         120, 593, 1060
=======  ===================  ===================

Averaged over the gate range, the drawn core's slope is 0.84 GHz/V at tt, 0.74 GHz/V at ss and
0.86 GHz/V at ff, which is 12.5 to 14.5 raw codes a segment, against the 22 aimed at and the
limit of 16. The schematic core was not run at ff here. The step spread is lower on the drawn
core (26 to 30% at tt against 51 to 64%), only because the wiring dilutes the counter's extra
load on ph1 and ph2.

The load comes from the floorplan rather than from any one wire. A folded row of 15.01 um stages
needs feed-forward links of up to four stages, each phase has three verticals across an 18 um
channel, and equal lengths add 35% to the average track (50.3 um of span on average). Wider
track spacing did not help (doc/failures/ring_track_coupling.rst). A layout that keeps the slope
will need a much narrower stage (folded enables, or the two halves of a stage stacked) or two
rows of four cells facing a shared channel, with the links equalized there.

Not done
--------

- The wiring (9.36 fF) and coupling (1.60 fF) budgets are not met (Redrawn ring core above its
  wiring and coupling budgets).
- No resistance extraction (``parasitics = "c"``), no antenna or density check.
