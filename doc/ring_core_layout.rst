Ring core layout
================

The ring core is drawn by ``layout/ring_core.tcl``, a Magic script that places the kit's
generated devices from a per-device table and wires them with metal1 to metal3. ``make core``
runs it in ``build/layout`` and writes ``ring_core.mag`` (with one generated cell for each device
size) and ``ring_core.gds``. The analog configuration ``signoff/elkvco_ring.toml`` signs off the
drawn core with capacitance-only extraction, and its one row (``ring_start``) runs the ``ring``
bench on the extracted core.

.. image:: ring_core_layout.png

The core is 147.34 um by 51.60 um (7603 um2).

Floorplan
---------

The eight delay cells stand in one row between a PMOS row on top and an NMOS row at the bottom,
with a routing channel between the two rows.

- Each device is a single finger with its own guard ring, placed in a column. Neighbouring rings
  share their side, so the columns sit on a 1.58 um pitch (1.61 um for the tail fingers). PMOS
  devices are aligned at the channel side and NMOS devices likewise, so every gate pad and every
  stripe jumper of a row lies at one height.
- The guard rings carry their contacts on the outer side only. Their metal1 joins a fill that
  runs up to the vdd rail (PMOS) or down to the vss rail (NMOS), so the wells and the substrate
  are tied inside every column, and vss is the only ground.
- Two stripes of one net that meet at a shared ring are joined by a metal1 jumper. Every other
  terminal leaves its row on a metal2 vertical, phases into the channel, static gates to tracks
  over their own row, and ``vt`` down to a metal3 bus that runs over the vss rail. An inner node
  that reaches a third device would be joined by a metal3 strap inside its row.
- The tail (eight fingers of 4.25/0.18 um), its res_high_po, the reset diode M2 and the switches
  M3 to M5 form a short block at the right end of the row, on the same rails. The tail fingers
  alternate ``vt`` and ``vs``, so every ``vt`` stripe drops straight onto the bus.

A stage is 15.01 um wide. Its PMOS row holds M1, M2, M6, M5, M18, M14, M15, M11 and M10, and its
NMOS row M4, M3, M7, M8, M9, M17, M16, M12 and M13. Half a column of space follows M18 in the PMOS
row and precedes M9 in the NMOS row, so that the exits of ``e`` (M18) and ``o`` (M9) never share
a column. The inputs of each inverter sit in one column (M2 over M3, M6 over M7, M15 over M16,
M11 over M12), so each input is one straight vertical from the PMOS gate to the NMOS gate through
its track.

Matching
--------

- The cells are placed folded, in the order 1, 8, 2, 7, 3, 6, 4, 5. Every main link then spans one
  or two places and every feed-forward link at most four, and the return link is no longer than
  the others.
- Every stage is the same drawing, including the enable devices of cells 1 and 2, which differ
  only in the track that their gates reach.
- Every phase track is drawn 68.5 um long, the length of the longest link, so every phase carries
  the same metal3 whatever its span. The extra length runs on beyond the last via.
- Each phase track lies between two phases that switch the same way one step earlier and one step
  later (ph3, ph5 ... ph15, ph2, then ph4, ph6 ... ph16, ph1). No complementary pair runs side by
  side.
- A dummy column (a copy of the outer 21.6 um PMOS and 5.4 um NMOS, every terminal on its rail)
  stands at each end of the row, so the two outer stages have the same neighbours as the inner
  ones.

The order of the tracks has two exceptions, both at the launch. Cell 2 reads its feed-forward
inputs across the break, so at release its outputs sit near their crossing while its inputs
fight. A track of the launching pair (ph1, ph2) beside ph3 or ph4 kicks cell 2 across before ph1
has crossed. The order is therefore cut at ph2 and ph4, with a track on vss at the cut, and ph1
runs on top, beside ph16 only. The four end tracks (ph3, ph2, ph4 and ph1) have one phase
neighbour instead of two.

Ports
-----

=============  =======  =================================================================
Port           Layer    Place
=============  =======  =================================================================
vdd            metal1   rail along the top
vss            metal1   rail along the bottom
ph1 to ph16    metal3   channel tracks, labelled at their left ends
rst, rstb      metal3   tracks over the PMOS row, joined at the left end to their copies
                        over the NMOS row
vg             metal3   track in the channel over the tail block
=============  =======  =================================================================

Changing the stage
------------------

The stage is the table ``stage_devices`` at the top of the script, one row per device (row,
name, model, w, l, left stripe, right stripe, gate), read from left to right for each row. To
add a device:

1. Add its row where it belongs in the PMOS or NMOS list. Nets that are ports of ``delay_cell``
   take the ring net from ``ring_cells``, and any other name is an inner node of the cell.
2. Add a ``gap`` row of the device's column width (1.58 um at L 0.15 um, l + 1.43 um in general,
   1.68 um for a turned device) at the same place in the other row, so both rows stay equally
   wide. The script stops if they are not.
3. Place it so that each stripe faces a stripe of the same net, a stripe that leaves the row
   (a phase, ``vt``) or a gap. A long device can be listed in ``rotated``.
4. Run ``make core`` and ``signoff extract signoff/elkvco_ring.toml ring_core``.

The script stops with a message when two stripes of different nets meet, when two verticals
would touch, or when two tracks at one height overlap.

The stack clamps of the break-link fix (doc/failures/break_link_overshoot.rst) were drawn this
way and passed DRC and LVS. M9's stripes become ``vt o``, with M20 after it and M19 after
M13, both turned (``set rotated {M19 M20}``), M18 at 1 um, and PMOS gaps of 2.47 um after M18 and
1.68 um after M10:

::

    n M20 nfet_01v8     0.42 2    ef_n vt   rst
    n M19 nfet_01v8     0.42 2    em_n vt   rst

The stage is then 18.37 um wide and each phase carries about 2 fF more. The clamps broke the
ring's start and were taken out of the delay cell again, so the drawn core has none.

Verification
------------

The figures below come from ``signoff run signoff/elkvco_ring.toml -j 2``, started at 10:24 UTC
on 2026-12-20 (``build/signoff/elkvco_ring/report.json``).

==========================  =====================================================================
Check                       Result
==========================  =====================================================================
DRC                         no error in the kit's KLayout deck or in Magic's full rules
LVS                         matches the schematic (157 devices, the 4 dummies dropped)
Extraction                  1131 fF of wiring capacitance in all (``ring_core.wiring_fF``)
Area                        7603 um2
Planted fault               ``layout_feedforward_swap`` caught by LVS
``ring_start``              0 at tt, ss and ff
==========================  =====================================================================

The ``ring`` bench simulates the extracted core with the schematics of the fine quantizer and
the counters as loads. Those two have no layout yet, so signoff reports the row as met on the
schematic and fails it until they are drawn.

=======  =================  =================  ============================
Corner   Steps (0.65,       Mode errors        Step spread (0.65, 0.86,
         0.86, 1.07 V)                         1.07 V)
=======  =================  =================  ============================
tt       144, 376, 593      0, 0, 0            30.3, 26.7, 25.6%
ss       43, 239, 443       0, 0, 0            66.2, 37.3, 25.9%
ff       303, 550, 767      0, 0, 0            27.9, 26.8, 26.4%
=======  =================  =================  ============================

The steps are counted in the 80 ns window after release, so 1280 steps are 1 GHz.

Wire load and speed
-------------------

The drawn core is much slower than the schematic. Each phase carries 21.4 to 24.7 fF of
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

- No resistance extraction (``parasitics = "c"``), no antenna or density check.

Compact drawing
---------------

A compact drawing of the same core was made with a rewritten script (two rows of four cells back
to back, multi-finger devices sharing diffusion, shielded metal2 phase tracks and metal4 links
between the rows). It passed DRC and LVS at 49.06 by 32.26 um (1596 um2), with 9.36 fF of
wiring a phase on average (9.01 to 9.85 fF) and 1.45 to 1.60 fF of it coupling to other phases,
against 23.5 fF here, and the ``ring`` bench at tt gave 207, 526 and 822 steps with the phase-sense
readout and 226, 573 and 894 with the first readout, with no step out of order (0.162, 0.411 and
0.642 GHz at 0.65, 0.86 and 1.07 V with the former). It is not the landed core.

The simulator step was then chosen for it on continuous counts at every corner (doc/simulation.rst,
section Largest step): 80 ps stands at tt and ss, but ff needs 20 ps. The ring's frequency on it
against the tail gate at five corners is in doc/ring_core.rst. With the first readout it holds 18.2
to 21.7 raw codes a segment at tt and ff and 12.0 at the bottom at ss. It was landed with those
steps (commit 1fd536d, "Compact ring core landed with the step chosen on continuous counts"), and a
clean CI run started on it was on course for about 130 minutes, because at the same accuracy a
conversion cost about twice as much CPU as on this drawing (284 to 352 s at ff). It was taken out
again before that run ended (doc/failures/compact_core_ci_cost.rst). The script stands in the project history as commits 52375af ("Ring
core drawn compact: two rows of four cells back to back, multi-finger devices, shielded phase
tracks") and 1fd536d, with its notes in doc/failures/ring_core_wire_budget.rst and
doc/failures/ring_core_resized_launch.rst. The cost of a conversion of a ring at full speed has to
come down by other levers than the step (doc/simulation.rst, section Cost) before it can return.
