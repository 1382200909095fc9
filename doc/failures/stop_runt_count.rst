Counter next to its edge at the stop
====================================

Seen
----
The ``readout_stop`` deck at ff closes the counter gate next to the fourth rise of ph1 (bank 0)
or of ph2 (bank 1), moving the close over 600 ps to find the last counted edge, and then reads both
counters. The counter next to its edge may read 2 to 5. It read 23 for count_a with the shifter
of the README's CI run (bank 1 was not finished), and 7 for count_a and 7 for count_b with the shifter whose clock-held tail
path acts only after the gate closes (``runt_count_errors`` = 2, ``runt_invalid_bits`` = 2). The
bisection then found no single edge, so the printed stop aperture (-134 and -137 ps) is not a
measurement. The far counter read right in every case that was run.

Cause
-----
Not found yet. A gate that closes during a clock pulse leaves the first flop with a short or slow
clock edge, and the values (7 = 0000111, 23 = 0010111) point to the first flops of the ripple
chain toggling together rather than to one edge counted twice.

Fix
---
Not fixed. The decode reads the counter whose edges are at least four phase steps from the gate,
so the ``alignment`` bench does not see this counter. A stop that cannot corrupt more than the
first bit needs the first flop to ignore a clock pulse shorter than it can resolve, or the gate to
close only between edges of its own phase.
