Counter sense stage: current against delay
==========================================

Seen
----
The counters' clock shifters (a 2 um NMOS pair each, both on ph1 and ph2) lengthened the steps of
ph1 and ph2 and spread the 16 step times by about half (design review L5). Copying them onto the
other seven pairs would cost too much power (design review N2), so the counters now sense ph1
and ph2 through one stage of 1 um inputs, and the same stage sits on every other pair as a dummy.
Eight stages draw eight tail currents while the gate is open, and the clock delay sets how far
before the gate the counters effectively stop (design review D4), so the first sizings failed one
way or the other.

What was tried
--------------
Each in the ``readout_count`` deck at ff with the die at -40 C, or in a scratch deck of the clock
path alone (one sense stage, the clock shifter and two toggle flops, phases through 300 Ohm) that
is not kept:

- A 0.42/1 um tail gated straight from the enable, with the copies in the clock shifter as wide as
  the diodes. The deck drew 711 uA at 1.8 GHz and pulled the diode nodes down to 0.4 V.
- A 0.42/4 um tail (20 uA at ff). The clock came 250 ps after ph1 crossed ph2, later than the gate
  that the deck closes a quarter period after a ph1 rise, so count_a missed its last edge.
- PMOS cross-coupled beside the diodes, to turn the off side off faster. The delay grew to 230 ps
  and more, because the off side then has to be pulled down against the cross device.
- A single stage with a mirror load and a rail-to-rail output into a minimum inverter, so that
  each stage is one NMOS pair, as in the first cut. The delay was 150 to 240 ps at ff for 30 to
  60 uA a stage.

The delay of the kept stage is limited by the diode nodes. The narrow PMOS diodes need 1.1 to
1.3 V of gate drive at these currents, so the pair's on side works in its linear region and the
off side turns off slowly.

Fix
---
A 0.42/1.5 um tail in each of the eight stages, and twice-size copies of the diode currents into
two output nodes in the clock shifter, gated at those nodes by the enable. The measured delay,
current and step spread are in ``doc/timing.rst``. The stages draw more than the two shifters of
the first cut did, and the power bench has not been run again on them.

Status
------
This readout is not in the landed converter. With it a conversion of the whole converter cost
about half as much CPU again (135 to 168 s at tt in the ``power`` bench against about 100 s
without it), and a clean CI run was on course for about 125 minutes, past the 120 minutes after
which a run does not land. The converter keeps the first counters until the cost of a conversion
is brought down (doc/simulation.rst).
