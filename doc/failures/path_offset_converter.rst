Path offset larger in the whole converter than in the sampler deck
===================================================================

Seen
----
In the README's CI run the convert bench put the voltage held through the VIN path 0.33 LSB (tt),
0.30 LSB (ss) and 0.38 LSB (ff) under the one held through the same tap. The ``input_path`` deck,
which runs the sampler, string and clock_driver alone, gives 0.02 LSB or less.

Where it arises
---------------
Taps 1 and 16 were converted at tt through both paths with the convert bench's runner, the hold
node and the calibration bus read at fixed instants (a scratch command bench through
``signoff sim`` on the drawn core, one conversion of each, not kept in the project). The track ends at 18 ns and the held
value is read at 23 ns.

=====================  ==========  ==========  ==========  ==========
Node, instant          tap 16      VIN 16      tap 1       VIN 1
=====================  ==========  ==========  ==========  ==========
hold, 17.9 ns          1.05007 V   1.04999 V   0.76917 V   0.76874 V
bus, 18.5 ns           1.03555 V   1.03248 V   0.75757 V   0.75260 V
hold, 18.5 ns          1.03121 V   1.03027 V   0.75248 V   0.75106 V
bus, 19 ns             1.04551 V   1.04315 V   0.76730 V   0.76241 V
hold, 23 ns (held)     0.83591 V   0.83553 V   0.65354 V   0.65300 V
bus, 23 ns             1.05008 V   1.01993 V   0.76917 V   0.74157 V
=====================  ==========  ==========  ==========  ==========

Two parts add up to the offset:

- At the end of the track the VIN path sits on the source's voltage (1.05 and 0.76875 V), but
  tap 1 sits 0.42 mV (0.18 LSB) above its divider value and tap 16 0.07 mV above. The sampler
  deck found 0.14 mV at tap 1, so the string carries more error in the whole converter, against
  the 0.1 LSB that every tap must meet.
- The sampling switch opens between 18.2 and 18.5 ns. Over that time the hold node of a VIN
  conversion falls 0.9 to 1.0 mV further than that of the tap conversion, and this adds 0.15 LSB (tap 1)
  to 0.19 LSB (tap 16) to the offset. Its charge also pulls the bus down by 12 to 18 mV, and after
  the select opens the VIN path's bus falls by another 27 to 30 mV, which the hold node no longer
  sees.

A 1 kOhm resistor between the string and the bus was then tried in a copy of the top netlist, to
give the tap path the VIN path's source impedance. The tap's bus then recovered more slowly than
the VIN path's (1.0407 against 1.0433 V at 19 ns for tap 16), yet the held values still differed
by 0.39 mV at tap 16 and 0.53 mV at tap 1, as before. The source impedance is therefore not the
cause, and the difference follows the mode of the conversion. The sampler's ``track`` signal, which
opens the sampling switch, falls in 80 ps from 90% to 10% of VDD in both modes, 20 ps later in the
VIN mode, so its edge is not the cause either.

Two more scratch runs of tap 16 and VIN 16 narrowed it further:

- A bus capacitor of 0.6 pF instead of 0.3 pF halved the bus's dip (10 mV against 15 to 17 mV) but
  left the held values 0.39 mV apart at tap 16 and 0.56 mV at tap 1. The bus is not the cause.
- ``bp``, ``ground_on`` and ``reference_on`` switch within 1 ps of each other in the two modes, and
  ``track`` falls 22 ps later in the VIN mode. From 18.2 to 19 ns the hold node drops 16.1 mV in
  the tap mode and 16.6 mV in the VIN mode.

The sampling switch therefore puts about 3% more charge on the hold node when it opens in the VIN
mode, with the same edge, the same bus voltage and the same plate timing. A last run read the
switch's own nodes: at 18.2 ns its boosted gate stood at 2.455 V in the tap mode and 2.514 V in the
VIN mode, 59 mV more drive above the same 1.05 V input, which fits the larger charge. The ring's
reset and the tail node were the same in both modes to 0.3 mV. Why the boost differs has not been
found. The bus enters the track from different states in the two modes (held by the tap, or left
floating about 30 mV low by the opened select), which is where to look next.

Fix
---
Two changes were made together. The string's power switch is three times as wide, so its drop
moves tap 1 by 0.048 mV at tt instead of 0.126 mV (``input_reference`` deck), and the calibration
bus of a service conversion now starts where the previous conversion leaves it instead of at
0.16 V (doc/failures/bus_start_state.rst). With 0.25 Ohm on each reference pin the path offset at
tt is -0.071 LSB at tap 1, -0.035 LSB at tap 16 and 0.000 LSB at tap 31 (``benches/convert.py
--path`` at tt). The ss and ff corners were not run, and the pending row stays until a whole run
shows them. What follows is the note as it stood before these changes.

Not fixed, and the figure stays on the pending list (path_offset). The tap's own error needs the
string's current path traced in the whole converter (the sampler's reference pin shares ``vrefn``
with the string's foot). The mode-dependent part needs the sampling switch's boost made the same in
both modes, which starts with finding where the boost capacitor's charge differs.
