Counter nodes above the terminal limit at ff
============================================

Seen
----
The ``readout_count`` deck at ff reports ``terminal_max_v`` = 2.17 V: the inverting output of the
top flop (``ca6_b``) and of count_b's first flop (``cb0_b``) swing to 2.17 V and 2.16 V, and
stack nodes of the first flops dip to about -0.15 V against VDD. The limit is 1.95 V between any two
terminals. The first cut's flop, run on the same stimulus with a device-by-device terminal check outside the
project's decks, reached 2.08 V across its input-stage PMOS, so it did not meet the limit either.

Cause
-----
Every node of a TSPC flop floats for part of the cycle, and the clock edges and the precharge edge
couple into it through gate-drain and channel capacitance. The keepers added against leakage (see
``toggle_flop_keepers.rst``) made the inverting output worse: the long NMOS keeper's channel couples
the rising precharged node into it.

Fix
---
Not fixed in this cut. Trials that moved the clocked devices to the rails, shrank the clocked PMOS
and added 5 fF metal capacitors on the dynamic nodes each left the worst pair between 2.03 and
2.06 V in that check.
The likely remedies are a keeper with less gate area (or gated from the count output rather than
the dynamic node) and a static master-slave toggle flop for the slow bits.

Two of those were tried later on the ``readout_count`` deck at ff (``signoff sim`` of a scratch
configuration that swaps in a copy of the flop's netlist), against the flop as built, which gave
2.168 V and no count error:

==================================================  =================  ============
Flop                                                terminal_max_v     count_errors
==================================================  =================  ============
NMOS keeper at 0.42/0.5 um instead of 0.42/1 um     2.041 V            12
NMOS keeper at 0.42/0.3 um                          2.041 V            12
added PMOS from VDD to the inverting output, gate    2.040 V            12
the count output, 0.42/0.15 um
the same at 0.84/0.15 um                            2.040 V            12
==================================================  =================  ============

Each cut the peak on the inverting output, so the next worst node stood at 2.04 V, and each stopped
the counters, which read 0 or 1 instead of 16, 80 and 104 at every frequency of the deck (12 of 12
checks wrong). A shorter NMOS keeper is strong enough to fight the evaluation, and the added PMOS
holds the output high against its own pull-down. None was kept. The static
master-slave flop for the slow bits has not been tried.
