Tap conversions held the previous tap
=====================================

Seen
----
In the first whole-converter run at tt, the taps above about 0.95 V came out low: the held value of
tap 32 was 15 mV below a midpoint-path estimate, the calibration table was compressed at the top,
11 conversions were out of order and the INL from the table read 8.2 LSB.

Cause
-----
A tap conversion starts in track from an operating point. The calibration switch's boost capacitor
has no DC path, so the operating point left it uncharged and the switch stayed off: the hold node
kept the previous tap's value for the whole track (``hold`` at 1.331 V through the track while the
bus sat at 1.350 V).

Fix
---
The operating-point pass holds the tracking switch's boost capacitor at 0.97 VDD with a source,
which is the value the ``input_step`` block deck shows while tracking. The transient then starts
with the switch on, and the hold node reaches tap 32 within 0.1 mV by 8 ns into the track.
