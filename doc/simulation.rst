Conversion benches and simulator settings
=========================================

Each conversion of the ``convert``, ``step``, ``power`` and ``terminals`` benches is one ngspice
transient of the whole converter (about 1,060 MOSFETs) with the logic inside through d_cosim. The
runner is ``elkvco/bench.py``.

Start state
-----------

A conversion starts where the previous conversion of the same input left the converter, at the end
of its count.

- An operating-point pass holds the logic's three outputs at their reset levels, the sampler in
  hold (``trk_vin``, ``trk_cal`` and ``bp`` low) and the ring in reset.
- The nodes that float in hold start at the values that the previous conversion leaves: the hold
  node at 0.7 vin + 0.125 V of the previous input, and, for a tap, the static boost of the tap
  switch held before (gate and top plate at the tap plus the boost that the ``input_boost`` deck
  measured at that corner). Every other node is driven and finds its own level.
- The transient starts from every node voltage of that pass with ``uic``. No source touches a node
  of the converter. The logic's outputs rise from zero as it leaves reset, which fires PHIBUF as at
  the end of a count, and the track that follows runs in full (18 ns) before the hold and the
  80 ns count.
- A step conversion starts from the held value of the other end of the range, and the source moves
  at 0.2 ns, at the start of the track.

The bench's last CLK high phase is cut to 2.5 ns, so the logic reads the code 2.5 ns after the count
ends instead of 10 ns. The latches and the counter gate have settled long before, and this saves
about 7% of each run. Power is averaged over the 100 ns from 1 ns to 101 ns, which leaves out the
first steps of the ``uic`` start.

Largest step
------------

The ring needs a fixed largest step. We chose it by converting the bottom, middle and top
midpoints (0, 16 and 31) at every corner against a 5 ps reference, on the drawn and extracted ring
core. A setting that moves any code by more than one raw code is not used.

The runs were made by ``make convergence`` (``benches/convergence.py``, one ``signoff sim`` of
``benches/sweeps.toml`` at each corner, the three corners side by side with six simulations on the
eight cores). The 5 ps codes were 137, 348 and 543 at tt, 40, 213 and 395 at ss, and 294, 521 and
716 at ff.

=====================  =====  =====  =====  ==============================
Setting                tt     ss     ff     CPU a conversion (tt, ss, ff)
=====================  =====  =====  =====  ==============================
5 ps (reference)       \-     \-     \-     543, 503, 545 s
20 ps                  0      0      0      182, 141, 159 s
30 ps                  0      0      1      131, 115, 135 s
40 ps                  0      0      2      108, 91, 120 s
=====================  =====  =====  =====  ==============================

We use 40 ps at tt and ss and 30 ps at ff (``bench.STEP_PS``). At ff 40 ps lost two codes at the
top midpoint, where the ring runs fastest. The ``terminals`` bench keeps 10 ps, because its figure
is a peak voltage on a switch edge and not a code. The ``alignment`` bench keeps 20 ps at every
corner, because its skew figure times the latch decisions against the counter gate.

An earlier check on the schematic ring core, which runs 2.3 to 2.8 times faster than the drawn one,
allowed only 20 ps at tt and ss and 10 ps at ff. Bypass (``.options bypass=1``) moved codes by two
or more at every corner there, so it is not used. The step must be checked again whenever the ring
core's layout changes its speed.

Cost
----

A profile of the first 12 ns of a top-midpoint conversion at ff, run alone, took 1,533 Newton
iterations in 8.4 s (5.5 ms an iteration, 70% of it in device load). The same deck over 40 ns, with
twelve other simulations on the eight cores, took 13.3 ms an iteration. A whole conversion at 20 ps
is about 5,000 time points and 17,000 iterations, about 95 s alone.

In the CI run named in the README, at 40 ps at tt and ss and 30 ps at ff on the drawn core, the
conversions took 127 s of CPU at tt, 87 s at ss and 120 s at ff. The run before, at 20 ps and
10 ps, took 169 s, 146 s and 315 s. The budget of 60 s at tt is not met and stays on the pending
list. At ff the step can grow no further, and bypass moves codes. Steps above 40 ps at tt and ss
were not tried. The other levers left are fewer devices (the 33 tap switches are 264 of the 1,116)
and a shorter run.
