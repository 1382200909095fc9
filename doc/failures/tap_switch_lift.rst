Tap switch slow to turn on, or stuck off, at the top taps
=========================================================

Seen
----
In the first run of the ``input_path`` deck at tt with the 2 kOhm string, tap 31 (1.331 V) ended
its first track 38.7 mV under its divider value, the second 21.9 mV under and the third 15.0 mV
under. Taps 1 and 16 were within 0.1 LSB from the first track.

After the lifting device was changed (below) and the boost capacitor made smaller to bound the
terminal voltages, the same deck at ss, -40 C held tap 31 at 0.95 to 0.98 V at the end of its
tracks, 152 to 164 LSB low, and the ``input_boost`` deck at ss found the gate of the tap 32 switch
at 0.96 V, under its own tap. The ``input_step`` deck at ss with ``input_select`` built the same
way left the bus 6 mV under 1.35 V after two conversions and the first conversion after a
full-scale fall 46 LSB high.

Cause
-----
The device that lifts the boost capacitor's bottom plate to the tap (``M5``) had its gate at VDD
and its body at VSS. At 1.33 V it has little gate drive left and a large body effect, so the bottom
plate stopped near 1.0 V, the boosted gate sat only about one boost above that, and the switch had
almost no overdrive.

At ss the second failure is a race. While the bottom plate rises, the gate is still low, so the
PMOS that precharges the top plate (``M3``, gate on the switch gate) conducts backward and pulls the
top plate down to VDD. The PMOS that should join the gate to the top plate (``M6``, gate at the tap)
needs the top plate more than 1.11 V above the tap at ss, -40 C. With a boost of about 0.7 VDD and
the bottom plate 0.24 V short of the tap, it never turned on, and ``M3`` won.

Fix
---
``M5`` is an nfet_01v8_lvt in the switch's own isolated p-well (body at the bottom plate) and 1 um
wide. ``M3`` is weak (L 2 um), since it has the whole idle time to recharge the top plate, and
``M6`` is 1 um wide. The boost capacitor is 5.4 um square (about 0.88 VDD before sharing). The
``input_boost`` deck then gives a boost of 1.49 to 1.57 V at ss for taps 0, 16 and 32 with the
bottom plate of tap 32 within 67 mV of its tap. ``input_select`` has the same circuit and the same
changes.
