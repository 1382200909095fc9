Switch terminals above 1.95 V
=============================

Seen
----
The first cut's sampler and tap switch decks (``input_step`` and ``input_tap_step``) printed
terminal pairs of 1.96 to 2.10 V on the switching edges at ff. Both decks compared a hand-written
list of node pairs, and the list left out the drain-to-body pair of the gate-discharge devices
(``M6`` in ``bootstrap_switch`` and ``M7`` in ``tap_switch``), whose body was at VSS while the drain
carried the boosted gate, about the input plus VDD.

Cause
-----
The hold node sat 0.21 V under the input after the bottom-plate shift, and the bootstrap capacitor
(0.5 pF) lifted the switch gate to within 5% of VDD above the input. When the next track started
the gate stood about VDD plus the shift above the hold node. The body ties of the two
gate-discharge devices put the whole boosted gate across a junction.

Fix
---
The bootstrap capacitor is now small enough that the boost is about 0.75 VDD, which keeps the gate
under 1.95 V above the hold node even when a full-scale step arrives during hold. The plate that is
sampled with the input returns to VREFN at hold, not to VSS, so the boosted gate never faces a
plate at 0 V. The gate-discharge device of ``bootstrap_switch`` sits in a p-well tied to ``trk``
and that of ``tap_switch`` in the switch's own p-well. The block decks now measure every pair of
terminals of every MOSFET below the sampler and the selected tap switches, and print the largest.

With these changes the switch devices stay under 1.5 V at ff. The largest pairs at ff are now 1.98
to 2.00 V on ordinary logic nodes (the local ``sel`` inverters of the tap switches, the sampler's
``track`` gate and the bootstrap switch's ``transfer`` node), where coupling bumps of about 0.1 V
ride on a 1.89 V swing. That part is still open.
