Ring sized for a compact core: the top of the range at ss, 125 C
================================================================

Seen
----
With the compact core's wiring budget (8 fF a phase) and the real readout on every phase (two fine
quantizer inputs, each with its 2 fF wire estimate), the ring core with its first sizes gave 0.86 GHz/V
at the bottom of the range at ss, -40 C (gate 0.64 to 0.68 V) and 0.82 GHz/V at the top at ss,
125 C (gate 1.00 to 1.04 V). With the real attenuation of 0.648 and a 77 ns window one GHz/V is
14.97 raw codes a segment, so both ends gave about 12 codes against the specification's 16.

Cause
-----
- At the bottom the tail runs at 19 to 33 uA, near its threshold, and its 0.97 kOhm degeneration
  halves its transconductance there.
- At the top the ring's own pull-downs need most of the supply to carry 280 uA, so ``vt`` falls to
  0.53 V. The tail (gate 1.04 V, threshold about 0.42 V at ss, 125 C) is then in triode, and the
  ring's frequency a mA falls as the phase swing grows.

Attempts
--------
Each row is a scratch run of a parametrised copy of the ring core (not kept in the project) with
the loads above, the gate driven through 1 kOhm, run with ``signoff sim`` at ss with the die at
-40 C and at 125 C. The slope is taken between the two gate voltages named, except in the last
three rows at 125 C, where it is taken from 1.01 to 1.04 V.

=====================================================  ===============  ===============
Change from the first cut                              ss, -40 C,       ss, 125 C,
                                                       0.64 to 0.68 V   1.00 to 1.04 V
=====================================================  ===============  ===============
none                                                   0.86 GHz/V       0.82 GHz/V
input PMOS at 0.6 of their width                       0.93             0.75
input NMOS at twice their width                        0.77             0.84
tail at 1.5 times its width, degeneration L 1.5 um     1.23             0.69
tail at twice its width, degeneration L 1 um, input
NMOS and NMOS enables at twice their width             1.33             0.96
as above, input NMOS at 2.7 times their width          not run          1.04
as above, tail at three times its width                not run          0.83
=====================================================  ===============  ===============

Moving the window 50 mV down left fewer than three periods in the window at 0.59 V at ss, -40 C,
so the bottom cannot give way to the top.

Outcome
-------
The best case was a tail twice as wide (W 68 um, L 0.18 um) with a 1 um degeneration, and input
NMOS and NMOS enables twice as wide. A parabola through its points at 0.62, 0.65 and 0.68 V gives
1.25 GHz/V (18.7 codes) in the middle of the bottom segment at ss, -40 C (0.647 V). At tt the
bottom gives 1.83 GHz/V and the top 1.48 GHz/V, and at ff the top 1.40 GHz/V, all on the same
parametrised copy. The top at ss, 125 C stays at about 14.4 codes (0.96 GHz/V at 1.024 V). The
ring draws about 590 uA at tt at the top of the range, against 340 uA before, and runs at
1.11 GHz at ff, -40 C, the fastest case.

A wider pull-down with its enable raised ``vt`` by 80 mV at the top, but each extra micron of input
NMOS loads the phases, and a wider tail only added current that the pull-downs could not pass.
The attenuation is the remaining lever at the top (toward 0.73), which needs the sampler's hold
network drawn again.

That stage was drawn and launched out of order on the extracted core at the top of the range
(Resized drawn ring core launching cell 3 before cell 2), so it was not landed, and the segments at
ss stay short of 16 on the landed core. These runs are three recorded attempts toward the
segment limit at ss, -40 C, together with those of the first drawn core (Drawn ring core slowed by
coupling between its phase tracks).
