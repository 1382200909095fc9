Redrawn ring core above its wiring and coupling budgets
=======================================================

Seen
----
The compact ring core (two rows of four cells, strips of shared diffusion, phases on shielded
metal2 tracks in a channel between the PMOS and NMOS strips) carries 8.85 to 9.56 fF of extracted
wiring on each phase, 9.18 fF on average, and 1.49 to 1.72 fF of it couples to other phases. The
budgets are 8 fF and 1 fF. The area (1584 um2) and the spread between phases (0.71 fF) meet
theirs. Figures from ``signoff extract signoff/elkvco_ring.toml ring_core``, summed over the
capacitor lines of each phase.

Cause
-----
Two parts add up to the total. With the cells left out of a scratch copy of the earlier drawing,
the tracks, links and pads alone carried 5.0 fF and 0.15 fF of coupling. A phase spans two cells,
and every phase is padded to within 1.2 um of the longest one, which carries a metal4 link between
the rows. In a 20 um test line extracted the same way, a 0.14 um track between shields 0.26 um
away costs 0.19 fF a um, and a 0.26 um track with no shield 0.08 fF a um. On the drawn core, 6.3 fF
of a phase goes to vss (shields and substrate) on average.

The other part, and most of the coupling, sits in the cells. Every phase crosses the channel
three times, on its output column and on two input gates, 4.6 um each. The two inputs of an
inverter run 0.25 um either side of its output column, and the inputs of the two inverters of a
cell stand about 1 um apart.

The resized stage (NMOS inputs of 1.8 and 1.5 um, NMOS enables of 10.8 and 9 um) made the NMOS
strips 1.8 um taller, which puts the channel 1.6 um further from the middle line. Every link
crosses both NMOS strips, so the linked phases and, through the padding, all the others grew by
about 0.9 fF. Moving the reset switches out of the strips narrowed the cells and took back most
of it.

Attempts
--------
Each attempt is a scratch copy of the script, extracted the same way. The rows down to the
drawing of 9.36 fF used the earlier stage sizes (NMOS inputs of 0.9 and 0.75 um, a 34 um tail).

=================================================  ==========  ==========  ========
Change                                             Wiring      Coupling    Area
                                                   (fF)        (fF)        (um2)
=================================================  ==========  ==========  ========
First cut, 0.26 um tracks on a 0.8 um pitch        10.85       1.92        1643
0.14 um tracks on a 0.94 um pitch                  10.49       1.91        1714
0.14 um tracks on a 1.1 um pitch                   10.56       2.10        1794
0.14 um tracks on the 0.8 um pitch                 10.40       1.77        1643
Levels and link slots ordered for the shortest     9.73        1.72        1643
longest phase, padding placed where there is room
Output column narrowed to 0.14 um, margins cut     9.55        1.61        1596
Phases padded to within 1.2 um of the longest      9.36        1.60        1596
Output contacts widened to 0.8 um (first cut)      11.01       1.62        1763
1 um between all islands                           9.85        1.44        1830
No shields outside the outer levels                9.22        1.86        1643
One island for each strip (9.1 um cells)           10.54       1.95        1730
Resized stage, NMOS enables in three taller        10.25       1.65        1830
fingers, reset switches in the strips
The same, phases padded to within 1.6 um           10.20       1.65        1830
The same, phases padded to within 2.0 um           10.15       1.64        1830
Reset switches beside the strips (8.86 um cells)   9.25        1.72        1599
Middle rail narrowed, bars moved 0.17 um inwards   9.19        1.72        1584
Delayed reset lines started at cell 2              9.18        1.72        1584
(the drawn core)
=================================================  ==========  ==========  ========

Dropping the outer shields lowered the average but spread the phases by 1.77 fF, because the
outer levels then cost less than the inner ones. One island for each strip narrows the cell, but
the pins of the two inverters then stand 3.4 um apart, so the phases of one parity run longer and
the channel needs eight levels. A looser padding lowers the average by only 0.05 fF for every
0.4 um and spreads the phases by 0.07 to 0.08 fF more.

Open
----
The core is drawn at 9.18 fF and 1.72 fF. The track alone, two cells long and shielded, is about
3.4 fF, so 8 fF needs a cell whose channel crossings are fewer, shorter or farther apart (for
example inputs that cross on metal1, which needs wider output contacts and a wider cell), a
narrower cell, or links that do not cross the NMOS strips.

Not landed
----------
The compact drawing is not the landed core, because its faster ring took a clean CI run toward
its time limit (Ring core layout, section Compact drawing).

