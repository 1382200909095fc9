Calibration bus started far from its real level
================================================

Seen
----
The conversion benches started the hold node and the selected tap switch's boost from a list of
nodes written by hand. The calibration bus was not on it, because in calibration the tap drives it.
In service nothing drives it in hold, and the operating point left it at 0.156 V (gmin against
leakage), so every service conversion opened its track onto a bus 1.2 V below the input. The hold
node dipped from 1.06 to 0.78 V at the top midpoint before the source recharged both through
1 kOhm.

Cause
-----
The hand list held only the nodes known to float when it was written. A real previous cycle leaves
the bus near the input, less the charge that the input select releases when it opens.

Fix
---
The floating nodes are read from a first operating point with nothing held (doc/simulation.rst),
and the bus starts at the previous input plus the select's step, 24 to 34 mV below it, as measured
at the end of a conversion started at its own input at tt, ss and ff.

The first form of the search took a channel as conducting when its gate stood 0.3 V above the lower
of its two ends. At ss that missed the bus: it sat at 0.07 V in the first operating point, and the
idle switch of tap 0, whose gate sits at 0.39 V there, looked on against it. The search now compares
the gate with the driven end only, so the floating node's own level never counts.

With the bus started near its real level, the path offset at tt fell from -0.33 LSB (README's CI
run) to -0.071 LSB, together with the wider power switch of the string (doc/sampler.rst). The two
changes were not run apart.

Floating gate taken as a level
------------------------------

Seen: in the CI run of f9c385a the convert bench at ss failed ``function`` (16 conversions out of
order) and ``inl`` (29 LSB). In the bottom half of the range every tap conversion held up to
18 mV more than the VIN conversion of the same voltage (tap 1 at 0.671 V against 0.653 V), so the
midpoints fell below the taps around them.

Cause: the search still read a floating node's level where that node is the gate of a channel. In
the first operating point gmin left the selected tap switch's boosted gate at 1.30 V, 0.41 V below
VDD, so its weak recharge PMOS looked on and the gate and top plate were taken as driven. They kept
that level instead of the tap plus the static boost, the switch (0.54 V of gate drive at ss,
-40 C) stayed off through the whole track, and the bus kept the 28 mV that the sampling switch
kicks onto it at the start of track.

Fix: a channel joins its two ends only when its gate is itself driven; a gate that floats counts as
off at any level (``bench.floating_nodes``, with a test on the small track-and-hold of tests/cases
whose boosted gate sits below its top plate). At ss the selected gate now starts at 2.26 V, and
tap 1 and VIN at tap 1 converted to the same raw code (44) with held values 0.1 mV apart; tap 16
and VIN at tap 16 gave 207 both, 0.05 mV apart (six conversions at ss, 40 ps, on the drawn core,
run through ``bench.run_all`` from a scratch script).
