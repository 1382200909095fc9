Ring too slow with transmission gates in its links
==================================================

Seen
----
The first ring core put a minimum transmission gate in every link (main and feed-forward), with
forcing devices behind the two gates that open at the break. Released with its tail shorted to
ground (``ring_sweep`` deck, tail 100 um wide, at tt), it ran at only 0.84 GHz. With the gates and
forcing devices removed from a copy of the netlist it ran at 1.74 GHz. With the tail in place, the
frequency saturated at 0.69 GHz at tt and 0.50 GHz at ss cold, far under the 0.95 GHz planned for
the top of the range.

Cause
-----
A transmission gate in series with every inverter input adds its channel and junction capacitance
to each phase and its resistance to each edge. Both devices of a gate are weak while a phase is
between the tail level and VDD, which is the whole edge. Wider gates were slower still (0.53 GHz),
because their capacitance grew faster than their conductance.

Fix
---
The ring is opened by series enable devices inside each inverter (PMOS at VDD, NMOS at the tail),
three times the input width. Their drains sit on the internal stack nodes, not on the phases. Every
inverter has them, so every step stays identical. The unstarved ring then ran at 1.53 GHz at tt
and about 1.0 GHz at ss cold. The input devices were then widened (NMOS 1.2 um, PMOS 3.6 um) so
that the fixed phase loads count for less, which moved the knee of the frequency curve up to a
tail gate of about 1.1 V at ss cold.
