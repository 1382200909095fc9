clock_driver nodes beyond the rails at ff
=========================================

Seen
----
The ``terminals`` bench of the README's CI run found a clock_driver delay node (``tw2``, in the
track window) at 2.33 V at ff, against a limit of 1.95 V between any two terminals of a device.
The ``timing_driver`` deck at ff, with every clock_driver node saved and every device's terminal
pairs checked, showed the same node at 2.33 V and -0.39 V, and more than twenty other pairs above
1.95 V:

=====================================================================  ==============
Nodes                                                                  worst pair (V)
=====================================================================  ==============
``tw2`` (track window, L 0.5 stage)                                    2.33
``pbd1`` to ``pbd3`` (PHIBUF width, L 1 stages)                        2.12 to 2.20
``hd1`` to ``hd5``, ``hold_late`` (hold and release, L 1 stages)       2.08 to 2.20
NAND stack nodes ``tvg_mid1``, ``tcg_mid1``, ``bpg_mid``, ``rsg_mid``  2.04 to 2.10
``tw1``, ``pb_tap``, ``clear_n``                                       1.96 to 1.98
=====================================================================  ==============

Cause
-----
The delays were made by inverters with 0.5 to 1 um channels. When such an inverter turns off,
the channel charge of the long device that was on (about 12 fC for the 1 um PMOS) is pushed into
the output, which is loaded only by the next stage's gates, and the node is driven 0.3 to 0.5 V
beyond the rail before the other device catches it. The same charge couples back into the input,
which lifted ``tw1`` and the control inputs. The NAND stack nodes were left floating at VSS when a
lower device turned off, and its gate-drain charge pulled them about 0.2 V under VSS while the
output sat at VDD.

Fix
---
Every delay stage is now a current-starved inverter. Two minimum devices switch, and the long
devices, with the same W/L as before and four times the area, sit between them and the rails with
their gates tied on, so they never turn off and their stack nodes barely move. An NMOS capacitor
on each stage output sets the delay in place of the next stage's long gates. The NAND stack nodes
that fell under VSS carry a PMOS capacitor to VDD, and ``tw1``, ``clear_n`` and the replica's idle
input node and latch supply an NMOS capacitor to VSS. The release delay is kept at 3.36 ns at ss,
and is 2.49 ns at tt and 2.12 ns at ff against 2.90 and 2.67 ns before.

The ``timing_driver`` deck now prints the worst pair as ``driver_max_pair_v``. At ff it fell from
2.33 V to 2.00 V (run of 20 December, ``signoff sim benches/blocks/timing.toml timing_driver
--corner ff``). The pairs left above 1.95 V, from the same deck with every node saved and the
delay loads one step larger:

=====================================================================  ==============
Nodes                                                                  worst pair (V)
=====================================================================  ==============
replica latch ``rep_drain_b``, ``rep_out_b``, ``rep_latch_tail``       1.99 to 2.00
control inputs ``phis_req``, ``count_clear`` against internal nodes    1.95 to 1.97
NAND3 stack nodes ``tvg_mid1``, ``tcg_mid1``                           1.96
``vin_n``, ``rsg_mid``                                                 1.955 to 1.956
=====================================================================  ==============

The replica latch is a copy of pulsed_buffer, and the same overshoot is in the eight latches of
the fine quantizer. At the end of PHIBUF the latch supply device (4 um) turns off and leaves its
channel charge on the supply node and the high output, and at the start the strobe lifts the
precharged input nodes through the tail device. A capacitor on the replica's nodes alone would
delay its decision against the real latches, so this is left to a change of pulsed_buffer itself.
The control inputs are driven in the deck by standard-cell-sized buffers, whose outputs the
clock_driver gates kick by about 80 mV; in the converter benches they come from ideal bridges.

The ``terminals`` bench at ff (run of 20 December, the three conversions of
``benches/terminals.py`` two at a time, on these cells with the ring core and sampler of the
README's CI run) gives 2.007 V as the worst clock_driver pair, against 2.33 V before, with 16
pairs still above 1.95 V. In the converter the worst is the stack node of the PHIBUF NAND gate,
which reached only 1.59 V in the deck, where standard-cell buffers rather than the logic's bridges
drive phis_req:

=====================================================================  ==============
Nodes (converter, ff)                                                  worst pair (V)
=====================================================================  ==============
``pbg_mid`` (PHIBUF NAND stack, above VDD)                             2.007
``twg_mid`` (window NAND stack, above VDD)                             1.989
replica latch ``rep_out_b``, ``rep_drain_b``, ``rep_latch_tail``       1.987 to 1.989
``gate_n``, ``vin_n``, ``tvg_mid1``, ``tcg_mid1``, ``rsg_mid``         1.957 to 1.971
=====================================================================  ==============

So the terminal limit is not yet met inside clock_driver. The next step is an NMOS capacitor on
``pbg_mid`` and ``twg_mid`` like those on the other stack nodes, and a pulsed_buffer whose latch
supply and input nodes stay under 1.95 V, which the replica would then copy.
