Ring core
=========

The ring core is eight pseudo-differential delay cells around one shared tail node (``vt``).
Cell k drives ph(2k-1) and ph(2k). Inside the ring ph(2k) drives ph(2k+1) and ph(2k-1) drives
ph(2k+2), and each output also takes a feed-forward input from two phases back. At the closure the
wiring is twisted (ph15 and ph16 drive ph1 and ph2, and ph13 to ph16 feed ph1 to ph4 forward), so
the ring runs as a differential ring with 16 steps a period. Every pull-down returns to ``vt``,
which an nfet_01v8_lvt tail (W 20 um, L 0.5 um) with about 0.9 kOhm of res_high_po degeneration
pulls down. The tail gate is the hold node, so the count of phase steps in the 80 ns window follows
the held input.

Reset
-----

In reset every odd phase is pulled to ``vt`` and every even phase to VDD, which is a snapshot of the
running ring just before ph1 rises and ph2 falls. The ring is opened by enable devices, not by
transmission gates. Each of the four inverters of a cell (main and feed-forward, odd and even) has a
series NMOS at ``vt`` and a series PMOS at VDD, three times the width of the input device. In cells 3
to 8, and for the main inverters of cell 2, the enables are tied on. The inverters of cell 1 and the
feed-forward inverters of cell 2 read phases across the break, so their enables are ``rstb`` and
``rst``: in reset they drive nothing and never fight the reset switches. Because every inverter
carries the same enable devices, every step of the ring sees the same load and drive (design review
D12), and no switch passes a mid-range phase through a transmission gate (D1).

The adaptive reset is a diode-connected pfet_01v8 (W 6 um) whose gate is joined to its drain at
``vt`` in reset and held at VDD while the ring runs. It sinks the tail current in reset, so ``vt``
waits at the level that it will hold when the ring starts, and the first steps after release are not
faster than the rest.

First measurement: frequency against tail gate voltage
------------------------------------------------------

``benches/blocks/ring_sweep.sp`` releases the ring from reset with the tail gate held by an ideal
source, and loads each phase with 3 fF as an estimate of the fine quantizer and counter inputs. It
was run with ``signoff sim benches/blocks/ring.toml ring_sweep`` at tt (1.80 V, 27 C) and ss
(1.71 V, -40 C). Frequencies below about 0.08 GHz are not resolved in its 40 ns window and are left
blank.

==========  ==========  ========  ========  ==========  ========  ========
Tail gate   tt (GHz)    tt vt     tt (uA)   ss (GHz)    ss vt     ss (uA)
==========  ==========  ========  ========  ==========  ========  ========
0.60 V      0.115       0.879     32        \-          0.733     13
0.65 V      0.170       0.843     49        0.087       0.691     26
0.70 V      0.228       0.809     69        0.136       0.654     42
0.80 V      0.347       0.748     114       0.244       0.590     82
0.90 V      0.464       0.694     163       0.355       0.534     127
1.00 V      0.575       0.643     213       0.462       0.485     174
1.10 V      0.677       0.597     264       0.555       0.442     220
1.15 V      0.722       0.577     288       0.588       0.427     236
1.20 V      0.760       0.560     309       0.610       0.418     247
==========  ==========  ========  ========  ==========  ========  ========

A segment of 18.75 mV holds 24 raw codes for each GHz/V of slope, so 16 codes need 0.67 GHz/V
and the design target of 22 codes needs 0.92 GHz/V.

- At tt the slope is 1.1 to 1.2 GHz/V from 0.6 to 1.0 V and falls to 0.91 GHz/V between 1.10
  and 1.15 V.
- At ss cold it is 1.0 to 1.1 GHz/V from 0.65 to 1.0 V, 0.94 GHz/V from 1.0 to 1.1 V, and 0.66
  GHz/V from 1.10 to 1.15 V. Above that the tail leaves saturation, because the ring needs ``vt``
  near 0.43 V to run at 0.6 GHz (design review D2).
- Below about 0.65 V at ss the tail is in weak inversion, and the slope falls with the frequency.

Choice
------

We keep the shift s at 0.20 V, so the tail gate spans 0.55 to 1.15 V over the input range. At tt
this puts the whole range on a slope of at least 0.91 GHz/V (22 codes a segment) with the ring
between about 0.06 and 0.72 GHz. At ss cold the same span reaches into the knee at the top (about 16
codes in the last segment) and into weak inversion at the bottom, so the segment row is expected to
be marginal or missed there. The first whole-converter run at ss (taps only, in a CI run on a clean
clone) gave 5 raw codes in the lowest segment and a raw span of 664 codes, so the row is missed at
ss by a wide margin at the bottom of the range. Moving s does not help at ss,
because the usable span there (about 0.55 V between weak inversion and the knee) is narrower than
the 0.60 V input range. The degeneration is kept light, because a heavier resistor lifts the tail
source and moves the knee down.

The ring draws about 290 uA at the top of the range at tt (0.52 mW), more than the 0.30 mW first
budgeted, because the devices were widened to raise the knee (see doc/failures/ring_speed.rst).

Readout loads and power
-----------------------

The readout block decks put about 0.8 fF of buffer input and 2 fF of wire on every phase, and 5 fF
more on ph1 and ph2 for the counters, close to the 3 fF estimate used above. The two counters and
their clock shifters draw 319 uA at 1 GHz at tt (``readout_count`` deck), about three times the
first budget, but the whole converter still draws at most 0.94 mW while converting at tt (``power``
bench, top of the range).

Start-up and step spread
------------------------

The ``ring`` bench releases the ring core from reset with its real fine quantizer and counters as
loads, at tail gate voltages of 0.55, 0.85 and 1.15 V. In a CI run on a clean clone it found no
step out of ring order at tt or ff, so the ring launches in its fundamental mode. The 16 step times
are far from equal: the spread of their means is 27 to 28% in the middle and at the top at tt, 29
to 30% at ff, and 43 to 53% at the bottom. The pattern repeats every 16 raw codes, inside a
segment, so calibration does not remove it; its effect on DNL waits for the model. At ss the bottom
run gives less than one steady period and the post script stops without a figure.
