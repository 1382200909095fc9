Crossed corners
===============

The locked corners pair each process with the supply, temperature and passives that push it the
same way: ss at 1.71 V and -40 C with high res and cap, and ff at 1.89 V and 125 C with low res and
cap. The specification's ranges (1.71 to 1.89 V, -40 to 125 C) also allow the crossings below. The
shortest testbench of each block was run once at each of them, outside CI. The SKY130 models move
res and cap together, so both are low or both are high.

================  =======  ======  ======  ===========
Crossing          Process  VDD     Temp    Res and cap
================  =======  ======  ======  ===========
ss_hot            ss       1.71 V  125 C   high
ff_cold           ff       1.89 V  -40 C   low
ff_low_hot        ff       1.71 V  125 C   low
ss_passives_low   ss       1.71 V  -40 C   low
ff_passives_high  ff       1.89 V  125 C   high
================  =======  ======  ======  ===========

``benches/crossed.toml`` defines these corners itself and holds no rows, so nothing in it is judged
by signoff. Every figure below is read by hand against the need named beside it. ``make crossed``
runs each testbench at each crossing with ``signoff sim benches/crossed.toml BENCH --corner
CORNER``, two ngspice runs at a time, each in its own folder ``build/crossed/BENCH_CORNER`` with
the printed figures in ``BENCH_CORNER.log`` beside it. The target fails if any run fails.

Testbenches
-----------

==============  =================  ===========================================================
Block           Testbench          Need read against
==============  =================  ===========================================================
sampler         input_step         step errors well inside 1 LSB, transfer near 0.7 vin + 0.125 V
reference       input_reference    tap error, idle current
tap switch      input_boost        static boost (start state of the conversion benches)
ring core       ring_sweep         slope of 1.31 GHz/V (22 codes) aimed at, 0.95 GHz/V (16 codes)
                                   at least, no step out of order
fine quantizer  readout_quantizer  no wrong and no invalid decision
counters        readout_count      no count error, no node beyond 1.95 V from a rail
clock driver    timing_driver      counter gate within four phase steps of the latch decision,
                                   one step aimed at
counter gate    alignment          no decode error (ff_cold alone)
==============  =================  ===========================================================

Notes on the choice:

- ``input_reference`` and ``input_boost`` each take seconds, so both were run.
- ``ring_sweep`` was chosen over ``ring_steps``, which gives no frequency. It also writes the waves
  from which ``ring_post.py`` counts mode errors and the step spread, with 3 fF on every phase.
- A raw-code segment is 16.8 codes for each GHz/V of slope (doc/ring_core.rst). The slope of a
  segment is taken from a parabola through the three nearest sweep points, at 0.657 V for the bottom
  segment and 1.063 V for the top one.
- The alignment bench runs at ff_cold alone, where the ring is fastest against the cold logic.

Run
---

The figures are from ``make crossed`` run from 08:48 to 10:30 UTC on 2026-12-20. The netlists were
written by ``make netlist`` at 08:44 UTC from the committed cells and copied to
``build/crossed/spice`` before the first run, and every run used that copy. 35 of the 36 runs
completed, and the target failed on the one below.

The ``timing_driver`` deck in the working tree was replaced at 09:41 by a version that probes nodes
of a reworked clock_driver. The run at ff_low_hot took it with the committed netlist and failed on
the missing vectors. The later runs took the committed decks from a copy in
``build/crossed/blocks``, and ``timing_driver`` was run again at ff_low_hot from that copy
(``build/crossed/timing_driver_ff_low_hot_rerun``). The target now copies the decks before the
first run, as it does the netlists.

Two more runs looked for causes, with the same netlists, in ``build/crossed_diag``: a copy of the
``readout_count`` deck at ff_cold and the ``readout_quantizer`` deck at ff_low_hot with its
sampling delay set by ``--at``. Both are described under the failures.

Results
-------

``input_step``. Errors are input-referred in 8-bit LSB and compare the first held value after a step
with the value held two conversions later. The sampler meets its needs at every crossing: every
settling error is within 0.19 LSB, and the transfer stays within 0.687 to 0.701 V/V and 0.125 to
0.131 V of offset.

===================  ================  ================  ================  ================  ================
Sampler              ss_hot            ff_cold           ff_low_hot        ss_passives_low   ff_passives_high
===================  ================  ================  ================  ================  ================
slope                0.687             0.700             0.701             0.699             0.688
offset (V)           0.131             0.125             0.126             0.125             0.131
bow at 1.05 V (mV)   -0.6              -0.2              -0.9              0.0               -0.8
rise error (LSB)     -0.19             -0.12             -0.15             -0.09             -0.15
fall error (LSB)     0.18              0.13              0.15              0.09              0.14
step in hold (LSB)   -0.19             -0.12             -0.15             -0.09             -0.15
track (ns)           17.60             18.67             18.14             17.92             18.40
boost at 1.35 V (V)  1.32              1.41              1.19              1.27              1.43
kick (pC)            0.092             0.105             0.094             0.087             0.118
===================  ================  ================  ================  ================  ================

``input_reference`` and ``input_boost``. The tap error is against VREFN + k x 18.75 mV with the
string on, and the boost is the switch gate less its tap 375 ns after selection. The worst tap error
is 0.25 mV (0.1 LSB), always at tap 1. The boosts differ from those of the locked corners by up to
0.3 V (tap 0 at ss_hot, 1.20 V against 1.49 V at ss).

====================  ================  ================  ================  ================  ================
Reference and taps    ss_hot            ff_cold           ff_low_hot        ss_passives_low   ff_passives_high
====================  ================  ================  ================  ================  ================
worst tap error (mV)  0.25              0.10              0.22              0.24              0.12
worst tap             1                 1                 1                 1                 1
string current (uA)   248               340               324               342               247
idle current (nA)     26.42             0.10              51.53             0.09              48.26
boost, tap 0 (V)      1.198             1.386             1.052             1.460             1.163
boost, tap 16 (V)     1.391             1.531             1.231             1.523             1.310
boost, tap 32 (V)     1.528             1.661             1.395             1.469             1.497
====================  ================  ================  ================  ================  ================

``ring_sweep``, with the tail gate driven through 1 kOhm onto 1.2 pF and 3 fF on every phase. The
frequency at 1.07 V is interpolated between the 1.05 and 1.10 V points. No step is out of order at
any crossing. The top segment misses the 22-code aim at ss_hot, ff_low_hot and ff_passives_high
(below). The 1.85% spread at ss_passives_low is at 0.65 V, where the window holds few periods, and
0.41% in the middle.

======================  ================  ================  ================  ================  ================
Ring core               ss_hot            ff_cold           ff_low_hot        ss_passives_low   ff_passives_high
======================  ================  ================  ================  ================  ================
f at 0.65 V (GHz)       0.270             0.255             0.484             0.103             0.431
f at 1.07 V (GHz)       0.833             1.180             1.207             0.906             1.055
bottom segment (GHz/V)  1.43              2.20              1.96              1.52              1.64
bottom segment (codes)  24.0              37.0              32.9              25.6              27.5
top segment (GHz/V)     1.03              1.92              1.29              1.42              1.29
top segment (codes)     17.3              32.2              21.7              23.8              21.7
vt (V)                  0.50 to 0.85      0.64 to 0.99      0.56 to 0.91      0.36 to 0.77      0.80 to 1.10
current at 1.10 V (uA)  310               422               439               347               361
steps out of order      0                 0                 0                 0                 0
step spread (%)         0.49              0.265             0.345             1.854             0.319
======================  ================  ================  ================  ================  ================

``readout_quantizer`` and ``readout_count``, on ideal-edged phases through 300 Ohm at 0.2 and 1.3
GHz (quantizer) and at 0.2, 1.0 and 1.3 GHz (counters). Both decks set the phases' low level from
the supply alone, and the quantizer deck its sampling delay as well. The errors and terminal
voltages are discussed below.

======================  ================  ================  ================  ================  ================
Readout                 ss_hot            ff_cold           ff_low_hot        ss_passives_low   ff_passives_high
======================  ================  ================  ================  ================  ================
quantizer wrong         0                 0                 16                0                 0
quantizer invalid       0                 0                 0                 0                 0
count errors            0                 4                 0                 4                 0
count invalid           0                 0                 0                 0                 0
terminal_max_v (V)      2.003             2.224             1.959             2.028             2.168
counting at 1 GHz (uA)  207               323               236               204               301
======================  ================  ================  ================  ================  ================

``timing_driver``. Times are from the 50% crossings, and a phase step is a sixteenth of the
``ring_sweep`` period at 1.07 V. The ff_low_hot column is from the second run (see Run).

================================  ================  ================  ================  ================  ================
Clock driver                      ss_hot            ff_cold           ff_low_hot        ss_passives_low   ff_passives_high
================================  ================  ================  ================  ================  ================
PHIBUF after phis_req (ps)        204               119               153               202               131
PHIBUF width (ns)                 1.93              1.02              1.52              1.58              1.32
latch decision after PHIBUF (ps)  230               141               169               230               148
cnt_en after the decision (ps)    156               76                101               131               91
the same in steps at 1.07 V       2.08              1.43              1.95              1.90              1.54
track start after PHIBUF (ps)     318               172               204               315               170
track end after phis_req (ps)     234               144               170               232               150
release after phis_req (ns)       3.97              2.12              3.12              3.35              2.67
================================  ================  ================  ================  ================  ================

``alignment`` at ff_cold. Each end of the range is converted at the ring period and at four count
ends a quarter period apart, and the five second-conversion codes must rise in steps of four.

======  =========  ==========  ============================  =============  ==================
End     Tail gate  Period      Second-conversion codes       Decode errors  Gate skew (steps)
======  =========  ==========  ============================  =============  ==================
bottom  0.65 V     4.212 ns    294, 298, 302, 306, 310       0              0.28
top     1.07 V     0.892 ns    1400, 1404, 1728, 1732, 1416  2              1.29 to 1.33
======  =========  ==========  ============================  =============  ==================

Failures and misses
-------------------

Counters at ff_cold
~~~~~~~~~~~~~~~~~~~

This is the one failure of a project row at a crossing. The ``alignment`` bench found 2 decode
errors at the top of the range (tail gate 1.07 V, period 0.892 ns). The second conversion read 1400,
1404, 1728, 1732 and 1416 across the sweep of the count end, instead of 1400 to 1416 in steps of
four. The two wrong codes sit at P = 0 and 4, where the decode takes count_b, and count_b read 108
instead of 88 in both. count_a was right. The bottom of the range was clean (period 4.212 ns,
codes 294 to 310 in steps of four).

The ``readout_count`` deck at ff_cold counts right at 0.2 and 1.0 GHz, and reads 9 and 10 instead
of 105 and 104 at 1.3 GHz, with the phases' low level at 1.0 V as the deck sets it for 1.89 V.

A copy of the ``readout_count`` deck was run once more at ff_cold with the low level at 0.65 V,
which is ``vt`` at the top of the range there, at 1.12 and 1.3 GHz, and with the first two flops of
count_a written out (``build/crossed_diag/count_ff_cold``). At 1.12 GHz count_a read 88 instead of
90 and count_b was right. At 1.3 GHz the counts were again 9 and 10, so the phases' low level is not
the cause. The waves at 1.3 GHz show that both clock shifters give all 105 pulses and that the first
flop toggles on every one (53 rises). The second flop fails on every third edge of its clock, the
first edge after it has fallen: its output rises and falls back within 50 to 160 ps, so it takes 35
rises where 26 are due. The likely mechanism is a race in the TSPC output stage, where the clocked
node ``y`` is not restored in the short low phase of the second flop's clock (``ca0_b``, the first
flop's dynamic inverting output) before the next rising edge. ``y`` and ``x`` of the second flop were
not probed, so this is not confirmed.

Mend: probe ``y``, ``x`` and ``ca0_b`` of the second flop at ff_cold, and clock each flop after the
first from a buffered copy of the previous stage's inverting output rather than from its dynamic
node, or strengthen the precharge of ``y``. ``readout_count`` should run at ff_cold with the phases'
low level at 0.65 V as well as at the level it sets now, and the ``alignment`` row should be held at
ff_cold.

Counter terminal voltages
~~~~~~~~~~~~~~~~~~~~~~~~~

``terminal_max_v`` of the ``readout_count`` deck exceeds 1.95 V at every crossing. It is 2.22 V at
ff_cold, more than at the locked ff corner (2.17 V). The nodes are the inverting outputs and stack
nodes of the flops, as in doc/failures/counter_overshoot.rst, and the remedies proposed there
apply. The crossings add no new node.

Counters at ss_passives_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1.3 GHz the counters read 101 and 99 instead of 105 and 104, exactly as at the locked ss corner
(doc/failures/counter_speed_ss.rst). The counters hold no resistor or capacitor, so the passives
change nothing. The ring at this crossing reaches 0.91 GHz at the top of the range, where the
counters count right, so the case lies beyond the ring.

Ring slope at the top at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The top segment at ss_hot has 1.03 GHz/V, or 17.3 raw codes, against the 22 codes that the ring is
designed for. The ``ring_sweep`` deck loads each phase with 3 fF, and the real readout made the ring
about 4% slower at the locked corners (doc/ring_core.rst), which would leave about 16.6 codes. That
is just above the 16-code limit of the ``segment_codes`` row, which is judged on the whole
converter and is not run at the crossings. ff_low_hot and ff_passives_high have 21.7 codes there,
just under the aim.

At ss_hot the tail gains 29 uA for each 50 mV in the middle of the range and 25 uA between 1.05
and 1.10 V, while ``vt`` falls to 0.50 V. The tail runs short of drain voltage at the top, and the
growing phase swing (VDD less ``vt``) takes more charge per step. At ss and -40 C the same top
segment has 1.41 GHz/V, so heat rather than process sets this limit.

Mend: give the tail more headroom at the top, by a lighter degeneration or a wider tail, and
check the bottom segment at ss and -40 C (0.092 GHz at 0.65 V) with the same change. The
``segment_codes`` row should then be run at ss_hot with the whole converter (see below).

Fine quantizer at ff_low_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``readout_quantizer`` deck reports 16 wrong decisions at 1.3 GHz and none at 0.2 GHz. Each of
the 16 pulses has exactly one wrong latch, the one whose phase pair crosses nearest the aimed
sampling instant, and each time the latch holds the value from before the crossing. The deck takes
the sampling delay of the pulsed buffer (``aperture``) and the phases' low level from the supply
alone. At 1.71 V it uses the ss values, 164 ps and 0.3 V, whereas the latches at ff_low_hot decide
169 ps after PHIBUF against 230 ps at ss (``timing_driver``). In the readout decks at tt, ss and
ff the sampling delay is 0.68 to 0.71 of the decision time, which gives about 118 ps here. The
latches therefore sample about 46 ps, nearly one phase step at 1.3 GHz, before the instant at which
the deck reads the wanted value.

With ``--at aperture=118p`` and nothing else changed, the same deck at ff_low_hot gives no wrong
and no invalid decision (``build/crossed_diag/quantizer_ff_low_hot``). The 16 errors therefore come
from the deck's assumed sampling delay, not from the quantizer. A sampling delay common to all
eight latches shifts every phase alike, which the decode does not see.

Mend: take ``aperture`` and ``vtail`` from the corner rather than from the supply, for example as
``params`` of each corner in ``benches/crossed.toml``, with the delay from a ``readout_buffer`` run
at that corner. ``readout_count`` and ``timing_driver`` take ``vtail`` from the supply in the same
way.

Counter gate skew
~~~~~~~~~~~~~~~~~

The counter gate closes 1.43 to 2.08 phase steps after the latches decide (``timing_driver``, with
the step taken from the ``ring_sweep`` frequency at 1.07 V), most at ss_hot (2.08), ff_low_hot
(1.95) and ss_passives_low (1.90). At the locked corners it is 1.49 to 1.64 steps, and the one-step
aim is already a pending item (``counter_gate_skew``). The four-step decode margin still holds. At
ff_cold the ``alignment`` bench measured 1.29 to 1.33 steps with the real readout.

The gate lags most where the logic is slow against the ring: at 1.71 V with ff transistors, and at
ss with the low passives, which speed up the ring alone. Any mend of ``counter_gate_skew`` should
be judged at ss_hot and ff_low_hot as well as at the locked corners.

Figures without a need
~~~~~~~~~~~~~~~~~~~~~~

- PHIBUF is 1.02 ns wide at ff_cold and 1.93 ns at ss_hot, outside the 1.3 to 1.6 ns of
  doc/timing.rst. The latches decide 141 ps and 230 ps after it rises, so the width is no hazard.
- The ring is released 2.12 ns (ff_cold) to 3.97 ns (ss_hot) after phis_req falls, against 2.7 to
  3.4 ns at the locked corners.
- The string's idle current is 26 nA at ss_hot and 52 nA at ff_low_hot, against 0.1 nA cold.

After these runs
----------------

The clock shifters, the counter gate and clock_driver's delay stages were reworked after these runs
(doc/timing.rst), and the crossings were not run again with them. On the locked corners the gate
now closes 0.49 to 0.58 steps after the latches decide, so the skew figures above are those of the
older gate. The toggle flops were not changed, so the miss of the second flop at 1.3 GHz and ff_cold
is still expected.

The failing case is kept as the project row ``alignment_cold``: the ``alignment`` bench at ff with
the die at -40 C, in CI. The drawn ring core is much slower than its schematic (doc/ring_core.rst)
and reaches only 0.55 GHz there, so in a ``signoff sim`` run on the extracted core the row is met
(0 decode errors at both ends, gate skew 0.22 steps). It will fail again once the core reaches
1.3 GHz unless the flops are mended.

On the compact core
-------------------

The runs above used the schematic ring core. ``benches/crossed.toml`` now loads every bench that
carries the ring core with the drawn core (capacitance-only extraction). Two runs were made on the
compact drawing (not landed, doc/ring_core_layout.rst, section Compact drawing) in a working copy,
outside ``make crossed``:

- ``ring_sweep`` at ss_hot and ff_cold (the table in doc/ring_core.rst). No step is out of order.
  At ss_hot the slope near the top of the range is 0.78 to 0.88 GHz/V, about 12 to 13 raw codes a
  segment against 16, which stays on the pending list (``segment_codes_hot``). At ff_cold the ring
  runs at 0.80 GHz at 1.05 V.
- ``alignment`` at ff with the die at -40 C (the project row ``alignment_cold``, through
  ``signoff sim signoff/elkvco.toml alignment --corner ff --at temp=-40``): with the flops clocked
  from their dynamic node it gave 2 decode errors at the top of the range, where the compact core's
  ring runs with a period of 1.21 ns. The flops now clock the next stage from a restored output
  (doc/failures/counter_full_speed.rst), and the same run gave 0 at both ends, gate skew 0.34
  steps. The row runs in CI.

``make crossed`` as a whole and the convert bench at ss_hot have not been run on either drawing.

Not run
-------

- The whole-converter benches (``convert``, ``step``, ``power``, ``terminals``) did not run at any
  crossing. elkvco/bench.py chooses the simulator step (``STEP_PS``) and the tap switch's start
  boost (``TAP_BOOST``) by corner name and raises on any other. To run them, each of the five names
  needs an entry in both tables, with a step checked by ``make convergence`` at that crossing
  (the locked corners take 80 ps at ss and 20 ps at ff), and the boosts of the ``input_boost``
  table above. Keying ``STEP_PS`` by ``SIGNOFF_PROCESS`` would do for the
  step, but the boosts differ from those of the locked corners by up to 0.3 V. The steps were
  chosen by the convergence check at tt, ss and ff alone.
- Without ``terminals`` the 1.95 V limit is checked at the crossings only on the counter nodes that
  ``readout_count`` watches.
- ``alignment`` ran at ff_cold alone. It needs no change to run at the other crossings, since its
  step is fixed at 20 ps and it reads no corner name.
- ``readout_buffer``, ``readout_stop``, ``ring_steps``, ``ring_break``, ``input_path``,
  ``input_tap_step`` and ``timing_cosim`` did not run at any crossing.
