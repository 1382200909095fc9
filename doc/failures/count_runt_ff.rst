Counter start at ff with the slow ring
======================================

Seen
----
The ``alignment`` bench of the README's CI run found 2 decode errors at ff with the tail gate at
0.65 V (period 2.12 ns). The second conversion read 568, 572, 592, 596 and 584 across the sweep of
the count end instead of five codes in steps of four. tt, ss and the top of the range at ff were
clean.

Cause
-----
The error is in count_a, not count_b. The sweep is judged against its first point, which sits at
P = 8, where the decode takes count_a. The true codes were 584 to 600, and the three points that
use count_a (P = 8 and 12) read one period low. A rerun of the sweep point at P = 0 with the
counter clocks saved showed count_a at 36 for 37 rises of ph1 before the gate closed, and the
first rise of ph1 after the release made no edge on ``clk_a``.

At the bottom of the range at ff the ring's reset pulls the odd phases only down to the tail node,
which the small tail current discharges slowly. When the ring entered reset, ph1 was kicked to
1.97 V, above ph2, and it was still at 1.71 V, 0.18 V under ph2, when the ring was released 6 ns
later. In the bench the first conversion runs on a 6 ns clock, so the capture reopened the counter
gate only 0.6 ns after the ring entered reset, while ph1 was above ph2, and ``clk_a`` went high.

The clock shifter then held it high. Its second tail device (M6), gated by the shifter's own
clock, doubles the tail current while the clock is high. With both inputs near VDD this gave
about 0.18 V of hysteresis (thresholds are inp - inn at which the clock switches):

=========================  ===============  ================
Common level (inn)         clock falls at   clock rises at
=========================  ===============  ================
1.89 V, before             -0.243 V         -0.061 V
1.89 V, after the fix      -0.055 V         -0.039 V
1.30 V, before             -0.019 V         +0.028 V
1.30 V, after the fix      -0.003 V         +0.028 V
=========================  ===============  ================

The shifter was run alone at ff with its input ramped over 20 ns each way. ph1 never fell 0.24 V
under ph2 before the release, so ``clk_a`` was high at the release and count_a missed the rise at
step 1.

Fix
---
M6 now acts only once the gate has closed, which is the case it was added for (a closing enable
must not cut a started clock pulse short). It is in series with M11, gated by the complement of
the enable. One inverter in ripple_counter makes that complement for both shifters, so the two
counters stay alike. While the gate is open the shifter follows ph1 against ph2 without
hysteresis, and ``clk_a`` falls once ph1 is 55 mV under ph2.

An NMOS in ripple_counter also pulls ph1 to VSS while the clear is high, which is only while the
ring is in reset. Once the clear falls, ph1 can rise again only to about VDD minus a threshold
through the ring's reset device, so it sits far under ph2 at the release whatever the tail node
has reached. Without it, the shifter change alone left one case in which ph1 was only 81 mV under
ph2 at the release and ``clk_a`` sat at mid-supply.

The ``readout_release`` deck (``benches/blocks/readout_release.sp``) is the block test. It runs
clock_driver, the ring core, the fine quantizer and the counters through two conversions from the
reset state, with the first conversion on a 6 ns clock as in the bench, and moves the first
sample over a ring period so that the ring enters reset at four phases. It counts the rises of
ph1 and ph2 between the release and the gate closing and compares them with both counters. At ff
with the gate at 0.65 V, with the ring core of the README's CI run (runs of 20 December; all but
the last with that run's clock_driver too):

====================================  ======================  ====================
Counter                               release_count_errors    release_phase_gap_v
====================================  ======================  ====================
before the fix                        2                       (not printed)
M11 alone                             1                       0.081
M11 and the ph1 pull-down             0                       0.846
the same with the new clock_driver    0                       0.861
====================================  ======================  ====================

The failing cases read count_a 6 for 7 rises of ph1, with ``clk_a`` at 1.67 and 1.79 V at the
release before the fix and at 1.01 V with M11 alone.

The ``alignment`` bench on these cells (run of 20 December, ``benches/alignment.py`` on the ring
core of the README's CI run) finds no decode error at ff. At the bottom of the range the second
conversions read 587, 592, 595, 600 and 603 across the sweep, and the first conversions all read
164. The codes are higher than before by one period (count_a now counts the first rise) and by
about four codes, because the release now comes 0.55 ns earlier after the hold. tt and ss have no
decode error either, at either end of the range.

A firmer reset of the odd phases in the ring core would remove the need for the pull-down. In the
``alignment`` bench the ring is in reset for only 6 ns before the judged conversion, against about
20 ns in service, which is the case that showed the fault.
