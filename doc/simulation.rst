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
  hold (``trk_vin``, ``trk_cal`` and ``bp`` low) and the ring in reset, and holds nothing else.
- The nodes that float in hold are read from that operating point and the netlist
  (``bench.floating_nodes``). Starting from the supplies, the sources and the converter's input
  pins, a node is driven if a resistor joins it to a driven node, or a channel whose gate is itself
  driven and stands more than 0.3 V past the driven side (above it for an NMOS, below it for a
  PMOS). Every other node floats. The floating node's own level is never used, neither as an end
  nor as a gate, because it sits wherever gmin leaves it.
  At ss the calibration bus sat at 0.07 V there, and an idle tap switch whose gate stood at 0.39 V
  looked on against it.
- A second pass holds each floating node that has a start value at that value, and the search is
  repeated on its operating point until no new such node appears. The start values are the ones
  that the previous conversion leaves:

  ==============================  ==========================================================
  Node                            Start value
  ==============================  ==========================================================
  ``hold``                        0.7 vin + 0.125 V of the previous input
  ``cal_bus``, in service         previous input plus the select's turn-off step
                                  (``bench.SELECT_STEP``)
  ``cal_bus``, in calibration     the tap held before (the tap switch also drives it)
  ``xref.xK.gate`` and ``top``    the tap held before (K = tap + 1) plus the static boost
                                  that the ``input_boost`` deck measured
  ==============================  ==========================================================

  Floating nodes without a start value (stack nodes of the ring's break links and of the counter
  and clock-driver gates, the pulsed buffers' tails, the sampler's ``reference_stack``) stay where
  the operating point leaves them.
- The transient starts from every node voltage of the last pass with ``uic``. No source touches a
  node of the converter. The logic's outputs rise from zero as it leaves reset, which fires PHIBUF
  as at the end of a count, and the track that follows runs in full (18 ns) before the hold and the
  80 ns count.
- A step conversion starts from the state of the other end of the range, and the source moves at
  0.2 ns, at the start of the track.

In service no device drives the bus in hold. The input select opens a few gate delays after the
sampling switch, and its channel charge leaves the bus 24 to 34 mV below the input until the next
track. The step was measured by starting a conversion at its own input and reading the bus at the
end of its count, at midpoints 0, 16 and 31 at tt, ss and ff.

The start state was checked at tt by converting midpoints 0, 16 and 31 and tap 16 from it and
reading every floating node at the end of the count, which is where the next conversion of the same
input starts (a scratch script around ``bench.run_one`` with ``watch_start``, at 40 ps).

- The bus and the selected tap switch's gate and top plate ended within 0.1 mV of their start
  values.
- The hold node ended 10 mV (midpoint 0), 26 mV (midpoint 16), 33 mV (midpoint 31) and 25 mV
  (tap 16) below its start value, because the converter's transfer is not 0.7 vin + 0.125 V. The
  held value still settles in the track, and the transfer in ``bench.py`` is to be replaced by the
  one measured with the ring's own tail.
- The sampler's ``reference_stack`` starts at 1.65 V and ends at 1.09 V.
- The stack nodes of the ring and counters and the pulsed buffers' tails were not compared, because
  the ring and counters still run at the end of the count and the operating point starts them in
  reset.

The bench's last CLK high phase is cut to 2.5 ns, so the logic reads the code 2.5 ns after the count
ends instead of 10 ns. The latches and the counter gate have settled long before, and this saves
about 7% of each run. Power is averaged over the 100 ns from 1 ns to 101 ns, which leaves out the
first steps of the ``uic`` start.

Largest step
------------

The ring needs a fixed largest step. A coarse step changes the ring's frequency smoothly with its
input, and the 33-tap table calibrates that out, so the step is judged on the figures that the rows
judge and not on raw codes. A raw code is worth 0.4 LSB of a calibrated midpoint in a 20-code
segment, which is too coarse for a tolerance of 0.1 LSB, so every figure is taken from the
continuous phase count at the sampling instant.

- The eight pair differences ph[2k-1] - ph[2k], which the pulsed buffers sense, are saved with
  PHIBUF and the ring reset (``bench.phase_probe``). Each zero crossing after the hold is one step,
  and the steps must come in the ring's order (pair 1 rises first, pairs 2 to 8 follow, then all
  eight fall in the same order), or the run fails.
- The sampling instant is PHIBUF rising through VDD/2 at the end of the count. The count there is
  the number of steps before it plus the place of the instant between the two crossings around it
  (``measure.phase_count``), which is 16 x periods + P and its fraction. When the reset cuts off the
  step after the instant, that step is taken as long as the same step one period before.
- The spread of the 16 step times is the range of each step's mean duration over the whole periods
  before the instant, leaving out the first period, in percent of the mean step.

``make convergence`` (``benches/convergence.py``) converts tap k, midpoint k and tap k + 1 of the
bottom, middle and top segments (k = 0, 16 and 31) at 5 ps and at each candidate step (20, 30,
40, 60 and 80 ps). For each candidate it prints how far the calibrated midpoint 8k + 8 (m - R_k)/(R_k+1 - R_k)
moved (LSB), how far the segment's length R_k+1 - R_k moved (%), how far the spread moved (points)
and the CPU a conversion. A candidate stands where, in every segment, the midpoint moves by at most
0.1 LSB, the length by at most 2% and the spread by at most 2 points. A subset runs with
``--segments`` and ``--candidates``.

The runs below were made on the compact drawing of the ring core, which is not landed
(doc/ring_core_layout.rst, section Compact drawing), in a working copy: ``benches/convergence.py`` as a command bench at each corner, three simulations at a time
for each corner and the three corners at once, so up to 17 simulations shared the eight cores and
the CPU figures carry that load. tt and ss ran ``--candidates 60 80``. At ff the run with
``--candidates 40 60 80`` was stopped once 40 ps had failed, and the 20 and 30 ps candidates were
run afterwards on the same nine conversions through ``bench.run_all`` and compared with the first
run's 5 ps references by the bench's own measures (a scratch script); 60 ps at ff was not
completed.

The 5 ps references (calibrated midpoint in LSB, segment length in continuous counts):

=======  ===============  ================  ================
Corner   Segment 0        Segment 16        Segment 31
=======  ===============  ================  ================
tt       3.938, 18.79     131.969, 20.01    252.055, 18.24
ss       3.924, 12.01     132.024, 18.43    252.032, 17.31
ff       3.971, 21.65     131.983, 20.13    252.018, 18.38
=======  ===============  ================  ================

The worst move over the three segments at each candidate (limits 0.1 LSB, 2% and 2 points):

=======  =====  ========  ========  ========  ===========  ======
Corner   Step   Midpoint  Length    Spread    CPU a        Stands
                (LSB)     (%)       (points)  conversion
=======  =====  ========  ========  ========  ===========  ======
tt       60 ps  0.020     1.54      1.80      162 s        yes
tt       80 ps  0.049     1.24      1.67      123 s        yes
ss       60 ps  0.074     1.46      0.85      81 s         yes
ss       80 ps  0.017     1.60      0.82      83 s         yes
ff       20 ps  0.022     1.08      0.37      150 s        yes
ff       30 ps  0.078     2.45      0.86      131 s        no
ff       40 ps  0.069     2.93      1.09      196 s        no
=======  =====  ========  ========  ========  ===========  ======

The 5 ps references cost 861 s (tt), 627 s (ss) and 923 s (ff) a conversion. On the compact
drawing 80 ps stands at tt and ss and 20 ps at ff. The moves do not fall steadily with the step (at tt
the middle segment moved 1.54% at 60 ps and 0.11% at 80 ps), so the length carries about 1.5% of
scatter from run to run. At ff 30 and 40 ps shortened the middle and top segments by 2 to 3%, all
the same way, which is a slower ring at the larger step, and both are refused. At ff the cost
hardly follows the step, because the ring is fast enough that the truncation error sets most time
points. The segment lengths above show the compact drawing's segments: 12.0 codes at the bottom
at ss, and 17.3 to 21.7 everywhere else.

With those steps the compact drawing was landed and a clean ``.ci/run`` started (commit a4bf7c6,
"Counter flops clock the next stage from a restored output: alignment at ff, -40 C holds on the
compact core"). Under CI load a conversion cost 133 to 209 s at tt and 103 to 190 s at ss at
80 ps, and 284 to 352 s at ff at 20 ps, about twice the first drawing's cost at the steps below.
48 conversions had finished after 27 minutes, on course for about 130 minutes, past the 120
minutes after which a run does not land, so the run was stopped and the first drawing kept.

The ``terminals`` bench keeps 10 ps, because its figure is a peak voltage on a switch edge and not
a code. The ``alignment`` bench keeps 20 ps at every corner, because its skew figure times the
latch decisions against the counter gate.

The landed first drawing keeps 40 ps at tt and ss and 30 ps at ff (``bench.STEP_PS``), chosen by
an earlier rule under which no raw code of midpoints 0, 16 and 31 could move by more than one from
a 5 ps run. On that core the continuous check was run for the top segment at tt only, where 40 ps
stood (0.021 LSB, 1.03%, 1.11 points) while every raw code moved by two; its other segments and
corners have not been run under the continuous rule. On the schematic core, faster still, the earlier rule allowed only 20 ps at tt and ss and
10 ps at ff, and bypass (``.options bypass=1``) moved codes by two or more at every corner. The step
must be checked again whenever the ring core's layout changes its speed.

Cost
----

A profile of the first 12 ns of a top-midpoint conversion at ff, run alone, took 1,533 Newton
iterations in 8.4 s (5.5 ms an iteration, 70% of it in device load). The same deck over 40 ns, with
twelve other simulations on the eight cores, took 13.3 ms an iteration. A whole conversion at 20 ps
is about 5,000 time points and 17,000 iterations, about 95 s alone.

The conversions of the first drawing at 40 ps at tt and ss and 30 ps at ff took, in eight CI runs
of the same circuits and steps:

======== ====== ====== ====== ========
Commit   tt     ss     ff     whole run
======== ====== ====== ====== ========
d834b85  118 s  93 s   132 s  5,518 s
566b394  57.0 s 50.2 s 70.6 s 2,813 s
0fb905c  76.0 s 65.6 s 97.6 s 3,560 s
6300b8f  66.9 s 67.1 s 84.3 s 3,379 s
14627d9  76.1 s 62.4 s 99.0 s 3,401 s
ea772d2  42.6 s 43.8 s 52.4 s 2,173 s
67e8060  43.1 s 39.3 s 92.9 s 2,446 s
67e8060  94.1 s 85.8 s 118 s  4,574 s
======== ====== ====== ====== ========

The runs from 566b394 on each ran alone on the same eight cores, with nothing else of the project
running. The two runs of 67e8060, the same commit on clean clones, differ by about a factor of two
(2.2 at tt, 1.9 whole), and the second took 974 s past the 60-minute bound. The cause of the spread
was not looked into. The CI run of 0f6fdfe gave 127, 87 and 120 s, and the run before it, at 20 ps
and 10 ps, 169, 146 and 315 s. The budget of 60 s at tt is met in three runs of eight and stays on
the pending list. Steps above 40 ps were tried only on the compact drawing (section Largest step). The other levers left are
fewer devices (the 33 tap switches are 264 of the 1,144) and a shorter run.

A profile of midpoint 16 at tt and 40 ps (``rusage all`` after the transient, with other simulations
on the eight cores) took 102.6 s. Device load was 79.0 s (77%), factoring
8.6 s, solving 2.7 s and truncation 3.6 s, over 13,215 Newton iterations and 3,186 time points, of
which 322 were rejected. The circuit has 6,580 equations and 1,176 MOSFETs (ring 297, tap switches
and string 269, counters 221, fine quantizer 192, clock driver 144, sampler 53). ngspice gives no
split of the load by instance. With one BSIM4 model for every device, the load follows the device
count, which puts the 32 idle tap switches (256 devices) at about a fifth of it.

The two operating points that find the floating nodes add about 4 to 9 s of wall time each before
the transient.

A readout for the full-speed ring (a sense stage and its dummies on every phase pair, static
toggle flops in the counters, 404 devices against 221) raised a conversion to 135 to 168 s at tt in
the ``power`` bench. A clean ``.ci/run`` with it converted 105 of about 230 conversions in its
first 58 minutes, at 190 to 250 s a conversion, and was stopped because it was on course for about
125 minutes. The compact ring core alone, with the first readout, still cost 119, 141 and 163 s
at the bottom, middle and top at tt in the ``power`` bench. Neither is landed
(doc/failures/counter_sense_stage.rst and Ring core layout, section Compact drawing). The larger
step that the continuous check allows on the compact drawing (80 ps at tt and ss) did not pay for
it, because its fast ring keeps the truncation error in charge of most time points, and ff needs
20 ps: the clean CI run started on it was on course for about 130 minutes (section Largest step).
The cost follows the number of ring transitions in the window, so a ring at full speed costs
about twice as much a conversion whatever the largest step.

The levers left, each to be taken only once the convergence check above passes with it at the
bottom, middle and top of every corner:

- ``.options bypass=1``, which skips devices whose terminals have not moved, most of all the idle
  tap switches. It saved 25% on the first cut, and moved a raw code by two there, which the
  continuous check may or may not allow.
- Fewer devices in the tap switch (eight MOSFETs each, 32 of them idle in every conversion).
- Fewer rejected time points (10% of them here), through ``xtrtol``.
- Looser truncation control (``trtol``) with the largest step held, since on a fast ring the
  truncation error, not the largest step, sets most time points.
