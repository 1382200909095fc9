Sampler and calibration path
============================

One bootstrapped switch samples the calibration bus (``cal_bus``) onto the hold node (``hold``),
which is the gate of the ring's nfet_01v8_lvt tail. In service VIN reaches the bus through the
input select, a second ``bootstrap_switch`` clocked by ``trk_vin`` through four inverters, so it
opens a few gate delays after the sampling switch. During calibration ``trk_vin`` stays low and one
tap switch of ``reference_string`` drives the bus instead.
Both paths therefore reach the hold node through the same bus, the same 0.3 pF local capacitor on
the bus (C1 of ``sampler``) and the same sampling switch. The capacitor is large against the
channel charge of the sampling switch, so the charge that the switch releases at turn-off splits
the same way whichever source drives the bus.

Hold network
------------

The hold node carries three MIM capacitors besides the tail gate.

============  ================================  ========================  ==============
Capacitor     Between                           In track                  At hold
============  ================================  ========================  ==============
C2 (13.9 um)  ``hold`` and VSS                  tracks the input          floats
C3 (12.0 um)  ``hold`` and ``sampled_plate``    plate joined to ``hold``  plate to VREFN
C4 (7.55 um)  ``hold`` and ``shift_plate``      plate at VREFN            plate to VSS
============  ================================  ========================  ==============

During track, M12 of ``bootstrap_switch`` joins ``sampled_plate`` to the hold node under the same
boosted gate as the sampling switch, so C3 carries no charge. At hold, ``sampled_plate`` steps from
the input to VREFN and ``shift_plate`` from VREFN to VSS. With a = C3/Ctot and b = C4/Ctot, the
held gate voltage is vin (1 - a) + VREFN (a - b). We chose a = 0.3 and b = 0.133, which gives
0.7 vin + 0.125 V, or 0.65 V at 0.75 V in and 1.07 V at 1.35 V. C2 is sized so that the total, with
the tail gate (about 0.15 pF), is about 1 pF. Because every term is a ratio of MIM capacitors, the
transfer moves little with process and temperature, and the charge that the switch releases adds
an offset and a small slope error of its own.

The sampled plate returns to VREFN rather than to VSS. At the start of the next track the boosted
gate stands at the bus voltage plus the boost, and a plate at 0 V would put up to 2.6 V across M12.

Sampling switch
---------------

``bootstrap_switch`` is the usual bootstrapped NMOS with a fast-charge PMOS whose gate and well
follow the boosted node. Its capacitor is small (3.4 um square), so the boost is about 0.75 VDD
instead of nearly VDD. The hold node can sit up to 0.7 V below the bus when a full-scale step
arrives during hold, and the gate must stay within 1.95 V of it when the next track starts. The
small capacitor also cuts the charge drawn from the bus at each track start to about 0.09 pC,
against 0.5 pC for the first cut. The switch (M11) is 3 um wide and M12 1.5 um.

The gate-discharge device (M6) sits in a p-well tied to ``trk``, and every device whose body is
``bottom`` sits in the switch's own isolated p-well.

Tap switches and input select
-----------------------------

``tap_switch`` has eight MOSFETs and one MIM capacitor (5.4 um square):

- a local inverter of ``sel`` (M1, M2);
- a weak PMOS (M3, L 2 um) that recharges the top plate to VDD while the switch is idle;
- M4, which holds the bottom plate at VSS while idle, and M5, an LVT device in the switch's own
  p-well that lifts the bottom plate to the tap when selected;
- M6 (PMOS, gate at the tap) and M7 (NMOS, gate at the tap), which join the switch gate to the top
  plate when selected and to the bottom plate when idle;
- the switch M8 (2 um).

Nothing is clocked, since a tap is held for 1.7 us, and every node except the boosted gate and top
plate of the selected switch is driven. We found no way to drop a device. Both polarities of
``sel`` are needed to hold and lift the bottom plate, and the gate needs one device to each plate
because the boosted gate may not face a gate at VSS. M3 must be weak so that M6 wins the race at
selection (doc/failures/tap_switch_lift.rst).

The input select was first built the same way, but a static boost cannot follow VIN through a
full-scale step at ss, -40 C (doc/failures/input_select_tracking.rst). It is now a bootstrapped
switch like the sampling switch, recharged in every hold. Its clock is ``trk_vin`` delayed by four
inverters at L 0.3 um, so the sample is taken while VIN still drives the bus, and its charge at
turn-off lands on the bus after the hold node is isolated.

Reference string
----------------

The string is 32 segments of two res_high_po (W 5.73 um, L 1.0 um) in parallel, about 64 Ohm each
and about 2.1 kOhm in all at tt (the ``input_reference`` deck draws 290 uA at tt and 260 uA at ss),
so a tap's source resistance is at most about 0.55 kOhm. The power switch at VREFN is an
nfet_01v8_lvt of 10,800 um (1,080 fingers), which is on only while ``cal`` is high; tap 0 is taken
at the VREFN pin.

The string's current flows only while calibrating, so any drop that it makes is in the table and
not in service conversions. Inside the IP that drop is the power switch's, and it moves tap k by
I R (32 - k)/32, most at tap 1. The budget for it is 0.05 LSB (0.117 mV) at every tap. With the
first switch of 3600 um tap 1 sat 0.126 mV (tt), 0.180 mV (ss) and 0.158 mV (ff) above the divider
of the two pins, so the switch was made three times as wide (about 0.24 Ohm at ss). The
sampler's plates take VREFN at the pin, beside the string's foot and not through it, so none of the
switch's drop reaches the held value.

The drop across the reference source itself cannot be removed inside the IP, since the string's
current reaches the pins through it. The largest source impedance that the IP needs is 0.25 Ohm on
each of VREFP and VREFN. It moves tap 1 by a further 0.07 mV, and the benches drive both pins
through it.

Timing
------

The sampler takes ``trk_vin``, ``trk_cal`` and ``bp`` from ``clock_driver`` and ``cal`` from the
logic. A local NOR and inverter make ``track``, which drives the one switch. The plate switches are
driven from ``bp`` through a break-before-make pair. The signal that holds ``sampled_plate`` at VREFN
(``ground_on``) is also forced low by ``track``, so the plate is released as soon as track starts,
before ``bp`` rises. No edge beyond those of ``clock_driver`` is needed.

Ports
-----

==========  =====  ================================================================
Port        Dir    Description
==========  =====  ================================================================
vin         in     analog input through the 1 kOhm source
cal_bus     inout  bus of the tap switches and the input select
vrefn       in     reference for the plates
hold        out    hold node, the tail gate
trk_vin     in     track in service, from ``clock_driver``
trk_cal     in     track in calibration, from ``clock_driver``
bp          in     plate timing, from ``clock_driver``
vdd, vss    \-     supply
==========  =====  ================================================================

Results
-------

Every figure below is from the schematic (build/spice netlists, estimated wire loads) driven
through the real ``clock_driver`` netlist, whose inputs come from buffers sized like standard
cells, with the string and all 33 tap switches on the bus. The decks are in ``benches/blocks`` and
run with ``signoff sim benches/blocks/input.toml DECK --corner C``. Unless a table says otherwise,
the load on the hold node was a stand-in tail (nfet_01v8_lvt, W 40 um, L 0.5 um, source at 0.1 V,
drain at 0.6 V). The decks now carry the ring core itself, with the fine quantizer on its phases,
because the tail gate's charge follows the tail's own operating point.

Transfer and settling, ``input_step`` deck. The input steps between 0.75 and 1.35 V through 1 kOhm
at the start of a track and once during a hold. Held values are taken late in the hold. Settling
errors compare the first held value after a step with the value held two conversions later,
input-referred.

=======  ========  ========  ========  =======  ========  =======  ==========  ==========  =======  ======
Corner   0.75 V    1.05 V    1.35 V    Slope    Offset    Bow      Rise (LSB)  Fall (LSB)  Kick     Boost
=======  ========  ========  ========  =======  ========  =======  ==========  ==========  =======  ======
tt       0.648 V   0.856 V   1.064 V   0.693    0.128 V   -0.4 mV  -0.04       0.04        0.10 pC  1.37 V
ss       0.646 V   0.852 V   1.059 V   0.687    0.131 V   0.0 mV   -0.08       0.08        0.10 pC  1.36 V
ff       0.651 V   0.860 V   1.071 V   0.701    0.125 V   -0.9 mV  -0.19       0.18        0.10 pC  1.32 V
=======  ========  ========  ========  =======  ========  =======  ==========  ==========  =======  ======

The ss and ff rows are the final circuit, with the clocked input select. The tt row was run with
the statically boosted select that came before it, which held the ss row 0.12 V low at the top
(doc/failures/input_select_tracking.rst). Kick is the charge drawn through the 1 kOhm source in the
first 5 ns of a track at 1.35 V, and boost is the sampling switch's gate less the bus at 1.35 V.

With the ring core on the hold node the transfer bows, because the tail's gate charge changes with
its drain. The table below is the same deck on a copy whose ring core was a parametrised netlist of
the resized stage (a 68 um tail, doc/failures/ring_hot_top.rst), not the landed 34 um tail. Held
values are taken late in the hold, at the end of the count, which is where the next conversion
starts. The conversion runner starts the hold node from these three levels (``HELD_LEVELS`` in
elkvco/bench.py) until the deck has run on the landed core, which was started but stopped before
it finished.

=======  ========  ========  ========  =======  ========  =======  ==========  ==========  =======
Corner   0.75 V    1.05 V    1.35 V    Slope    Offset    Bow      Rise (LSB)  Fall (LSB)  Kick
=======  ========  ========  ========  =======  ========  =======  ==========  ==========  =======
tt       0.645 V   0.847 V   1.062 V   0.695    0.124 V   -6.2 mV  -0.10       0.11        0.08 pC
ss       0.644 V   0.845 V   1.057 V   0.688    0.128 V   -5.0 mV  -0.13       0.14        0.01 pC
ff       0.647 V   0.852 V   1.070 V   0.706    0.118 V   -6.6 mV  -0.19       0.20        0.09 pC
=======  ========  ========  ========  =======  ========  =======  ==========  ==========  =======

Path offset, ``input_path`` deck. Taps 1, 16 and 31 are each held for two real conversions after
the tap below them, then ``cal`` falls and the same ideal divider voltages are applied through
1 kOhm for two conversions each. The offset is the difference of the held values, input-referred
with the slope of the VIN path, less the tap's own DC error. These runs used the statically
boosted select, and the tt row also the first sizes of the plate logic and of the tap switch. The
convert bench prints the path offset of the final circuit at every corner (``path_offset_lsb``).

=======  ==========  ==========  ==========  ======
Corner   Tap 1       Tap 16      Tap 31      Slope
=======  ==========  ==========  ==========  ======
tt       0.005 LSB   0.001 LSB   -0.001 LSB  0.693
ss       -0.000 LSB  -0.000 LSB  0.001 LSB   0.687
ff       -0.005 LSB  -0.003 LSB  0.002 LSB   0.701
=======  ==========  ==========  ==========  ======

In the whole converter, with the 10,800 um power switch, 0.25 Ohm on each reference pin and the
calibration bus started where the previous conversion leaves it, the held values through the VIN
path sat 0.071 LSB (tap 1), 0.035 LSB (tap 16) and 0.000 LSB (tap 31) under those through the taps
at tt, against 0.33 LSB in the README's CI run. These are the six conversions of the convert bench's
path offset alone, run with ``benches/convert.py --path`` as a command bench at tt (40 ps, drawn
ring core). The ss and ff corners were not run.

Tap settling. The hold node at the end of every track is compared with the ideal divider value.
The error is the same in every conversion after a change of tap, including the first, and equals
the tap's own DC error from the power switch (largest at tap 1), so the sampler's kick has settled
well inside the track.

=======  ==============  =================================  ====================
Corner   Deck            Taps                               Largest error
=======  ==============  =================================  ====================
tt       input_path      1, 16, 31, two conversions each    0.062 LSB (tap 1)
ss       input_path      1, 16, 31, two conversions each    0.077 LSB (tap 1)
ff       input_path      1, 16, 31, two conversions each    0.094 LSB (tap 1)
ff       input_tap_step  15, 16, 17, four conversions each  0.051 LSB (tap 15)
=======  ==============  =================================  ====================

Reference string, ``input_reference`` deck (``signoff sim benches/blocks/input.toml
input_reference --corner C``), with 0.25 Ohm on each pin. The error inside the IP is each tap
against the divider of the two pins, and the error with the source is against the ideal divider
of the sources. Both are worst at tap 1.

=======  ==============  ===========  ======================  ======================
Corner   While on        Idle         Inside the IP           With the source
=======  ==============  ===========  ======================  ======================
tt       290 uA          0.16 nA      0.048 mV (0.020 LSB)    0.117 mV (0.050 LSB)
ss       260 uA          0.09 nA      0.060 mV (0.026 LSB)    0.121 mV (0.052 LSB)
ff       324 uA          94 nA        0.052 mV (0.022 LSB)    0.129 mV (0.055 LSB)
=======  ==============  ===========  ======================  ======================

The same deck on a copy of the netlist with the first switch of 3600 um gave 0.126, 0.180 and
0.158 mV inside the IP, and 48 nA idle at ff. The ``input_boost`` deck gives the static boosts (gate
less tap after 375 ns) below. The conversion bench starts a selected tap switch from these values.

=======  ======  =======  =======
Corner   Tap 0   Tap 16   Tap 32
=======  ======  =======  =======
tt       1.33 V  1.49 V   1.61 V
ss       1.49 V  1.57 V   1.51 V
ff       1.13 V  1.27 V   1.45 V
=======  ======  =======  =======

Terminal voltages
-----------------

The ``terminals`` bench of the whole converter judges every pair of terminals of every device at
ff (README). In the block decks of the statically boosted select, the switch devices themselves
stayed far below 1.95 V (the sampling switch 1.38 to 1.39 V, the tap switch 1.49 V at ff), and the
pairs above it were ordinary logic: the local inverters of ``sel`` in the tap switches, the
``track`` gate of the sampler and the ``transfer`` node of the bootstrap switch, at 1.97 to 2.00 V.
With VDD at 1.89 V only 60 mV is left for the coupling bumps of full-swing nodes, and these reach
about 0.1 V on the 100 ps edges of the clock driver.

Floating nodes
--------------

While the sampler holds, the hold node has no driver, and neither has the calibration bus in
service (the input select and every tap switch are off). In calibration the selected tap switch's
boosted gate and top plate float too. The conversion benches find these nodes from the operating
point and start them at the values that the previous conversion of the same input leaves
(doc/simulation.rst). Everything else in the sampler is driven in hold except the stack node
``reference_stack``. The bootstrap capacitor of the sampling switch is recharged through its own
devices (top plate at VDD, bottom plate at VSS), and the two plates sit at VREFN
(``sampled_plate``) and VSS (``shift_plate``). The input select recharges its own capacitor in
every hold, like the sampling switch. The bottom plate of the selected tap switch sits at its tap.

Not run
-------

- Mismatch of the input path.
- ``input_tap_step`` at tt and ss.
- Leakage of the static boost over a whole 1.7 us tap at ff, 125 C. The ``input_tap_step`` deck
  holds each tap for 400 ns.
