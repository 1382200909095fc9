Input-select delay chain above the supply
=========================================

Seen
----
With the ring's stack nodes clamped, the ``terminals`` bench at ff still found the sampler's
input-select delay nodes (``select_delay1`` to ``select_delay3``) at 2.06 V against ground, and
``select_track`` at 1.97 V. Those nodes are the four-inverter chain that opens the input select a
few gate delays after the sampling switch.

Cause
-----
Each stage was a minimum inverter of 0.3 um length driving only the next one, about 4 fF. When
the input of a stage switches, its gate-to-drain capacitance kicks the output the same way before
the output moves, by about 9% of the swing, so a high output rose 0.17 V above VDD and a low one
fell 0.12 V below ground. A longer channel did not help, because the PMOS's own channel charge
scales with it: 0.6 and 1 um put the first node at 2.22 and 2.33 V. The last stage also felt the
bootstrap switch, whose gate-discharge device sits in a well tied to ``trk``.

Fix
---
A 32 fF MIM capacitor (4 by 4 um) now loads each of the three inner nodes, and the last stage is a
2/1 um inverter of minimum length. The ``input_step`` deck at ff, cut to its first 500 ns, then
gave 1.917 V on ``select_delay1`` and 1.897 V on ``select_track``, against 2.061 and 1.970 V before.
An 18 fF capacitor left 1.934 V, too close to the bound for a bench without wiring. The chain is
slower. At ff the input select now closes 1.39 ns after ``trk_vin`` rises (0.43 ns before) and opens
1.62 ns after it falls (0.39 ns before), which still leaves more than 16 ns of the track for the
input path to settle.
