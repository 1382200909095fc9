Conversion timing
=================

clock_driver turns the logic's controls (phis_req, count_clear and the calibration select cal)
into the sampler, ring and readout clocks. Every edge of a conversion follows from an edge of
phis_req: its rise ends the count and its fall starts the hold.

- PHIBUF is a pulse of 1.1 to 1.7 ns started by the rise of phis_req. It powers the eight pulsed
  buffers of the fine quantizer, which sample the odd phases against the even ones.
- The counter gate (``cnt_en``) closes when a replica of the quantizer's latch decides, and reopens
  at the capture, while the counter clear is held and the ring is in reset.
- Track starts after PHIBUF has fallen, and the ring is forced into reset 0.8 to 1.3 ns after it.
- At the fall of phis_req (hold) the track switch opens, the bottom plate steps, and the ring is
  released 2.1 to 3.4 ns later.

Edges
-----

Measured by the ``timing_driver`` deck (``benches/blocks/timing_driver.sp``), which drives the
controls through standard-cell-sized buffers, loads PHIBUF with a fine quantizer whose phases are
held still, and runs two conversion cycles. Times are from the 50% crossing of phis_req or of the
edge named, in ps unless marked. Runs of 20 December, ``signoff sim benches/blocks/timing.toml
timing_driver --corner`` tt, ss and ff:

=====================================  =======  =======  =======
Edge                                   tt       ss       ff
=====================================  =======  =======  =======
PHIBUF rise after phis_req             132.2    168.5    112.6
PHIBUF width (ns)                      1.284    1.677    1.116
PHIBUF rise and fall, 10 to 90%        66, 69   74, 72   65, 72
latch decision after PHIBUF            177.8    229.6    147.7
cnt_en fall after PHIBUF               215.1    280.0    176.5
cnt_en fall after the latch decision   37.3     50.4     28.8
cnt_en fall, 90 to 10%                 46.8     50.3     48.5
track start after PHIBUF low           417.4    611.3    314.5
reset start after PHIBUF low           934      1255     772
cnt_en reopen after cnt_clr            585      876      417
track end after phis_req fall          159.3    200.5    135.5
release after phis_req fall (ns)       2.492    3.360    2.124
rst against rstb, rise and fall        10, 10   20, 18   -8, 6
largest terminal pair (V)              1.952    1.923    1.997
=====================================  =======  =======  =======

In the second cycle the gate closes as in the first, within 0.1 ps of the same skew at every
corner, so it closes on every conversion and not only on the first.

Delay stages
------------

The PHIBUF width, the track window and the hold and release delays are made by current-starved
inverters. Each stage has two minimum switches, two long devices between them and the rails with
their gates tied on (the W/L of the earlier delay inverters, at four times the area), and an
NMOS capacitor on its output that sets the delay. The long devices never turn off, so they put no
channel charge into the stage output. The earlier inverters with 0.5 and 1 um channels did,
and drove their outputs up to 0.44 V beyond the rails at ff (see
``doc/failures/driver_overshoot.rst``). The starved stages spread more over the corners than the
earlier inverters, and their loads are set so that the release delay at ss stays at its earlier
3.36 ns, since a longer one would shorten the count window where the segments have the
fewest codes.

The stack nodes of the track and reset NAND gates carry a PMOS capacitor to VDD, and ``tw1``,
``clear_n`` and the replica's idle input node and latch supply an NMOS capacitor to VSS, against
overshoot. At ff the largest terminal pair left in the deck is 2.00 V, in the replica latch, which
has the same overshoot as the eight latches of pulsed_buffer in the fine quantizer. In the
``terminals`` bench it is 2.007 V, at the stack node of the PHIBUF NAND gate, so the 1.95 V limit
is not yet met in clock_driver (see ``doc/failures/driver_overshoot.rst``).

The ``timing_driver`` deck prints ``driver_max_pair_v``, the largest voltage between two terminals
of any clock_driver device after the first nanosecond. The list of pairs in the deck is made from
the clock_driver netlist and must be made again when the cell changes.

Counter gate
------------

The first cut closed the counters from the PHIBUF driver's input, 0.26 to 0.34 ns before the fine
quantizer's latches decided, which is 3.5 to 4.6 phase steps at the top of the range at ff against
a decode margin of four steps. The gate is timed by a replica of the quantizer's own latch, built
from transistors inside clock_driver:

- The replica's input stage, regenerative latch and local clock are copies of pulsed_buffer's, on
  the same PHIBUF net as the eight real ones. Its inputs are tied so that it decides low every
  time (VSS on the first input, VDD on the second).
- Its decision drives ``cnt_en`` low through a 2 um LVT NMOS (``Mgdn``) straight from the latch
  output. A pulsed_buffer instance drove it through its hold latch's 0.42 um output, which took
  90 to 130 ps after the decision. The replica's idle input node and its latch supply carry
  small capacitors against overshoot, which the eight real latches do not have.
- A small latch of minimum devices (``Mgupa``, ``Mgupb``, ``Mghold``, ``Mginvp``, ``Mginvn``) holds
  the gate closed after PHIBUF. ``Mgset``, gated by ``cnt_clr``, sets it open again at the
  capture, while the ring is in reset. Without it the gate would never close on a later conversion
  (design review V2).

The gate opens at the capture, about 10 ns before the clear falls and the ring is released. The
count_enable input of clock_driver is not used. It stays in the port list so that elkvco_core and
the logic are unchanged.

The skew figure is the fall of ``cnt_en`` through half supply against the median decision of the
eight quantizer latches, a decision being the moment when the two outputs of a latch are half a
supply apart. In phase steps at the top of the range (vg 1.07 V), from the ``alignment`` bench:

======  ============  ===============  ===============  ========================
Corner  period (ns)   before (steps)   skew (steps)     decode_errors
======  ============  ===============  ===============  ========================
tt      1.051         1.53             0.55             0 (bottom 0, top 0)
ss      1.362         1.49             0.58             0 (bottom 0, top 0)
ff      0.851         1.63             0.49             0 (bottom 0, top 0)
======  ============  ===============  ===============  ========================

The "before" column is the README's CI run, with the replica's hold latch driving the gate. The
other columns are runs of 20 December of ``benches/alignment.py``, unchanged, on these cells with
the ring core of that CI run, two runs at a time (``ALIGNMENT_WORKERS=2``). At the bottom of the
range the skew is 0.14 steps at tt, 0.06 to 0.07 at ss and 0.19 to 0.20 at ff, and at ff (period
2.115 ns) the second conversions read 587, 592, 595, 600 and 603. The gate now closes 0.5 to 0.6
steps after the latches decide at every corner, within the one step aimed at.

At the bottom of the range at ff the cells of the CI run read count_a one period low (see
``doc/failures/count_runt_ff.rst``). The counters' sense stage follows ph1 against ph2 without
hysteresis, and ripple_counter pulls ph1 down during the clear. With the earlier shifters this
left ph1 0.85 V or more under ph2 at the release in the ``readout_release`` deck, which has not
been run on the present cells.

Alignment bench
---------------

``benches/alignment.py`` (row ``alignment``) simulates the ring core, the fine quantizer, the
counters and clock_driver, with the sequencer and decode in d_cosim from ``build/rtl/elkvco_cosim``.
The tail gate is driven through 1 kOhm with 1.5 pF at the gate, at 0.65 V and 1.07 V. Each run
converts twice from the ring's reset state. The first conversion runs on a 6 ns clock, which is
enough to set and clear the gate latch once, and the second conversion, on the real 20 ns clock,
is the one judged. A first pair of runs measures the ring period at each end from ten ph1 rises in
the second count, and then four runs at each end stretch the last count period by a quarter, a half,
three quarters and a whole period. ``elkvco.measure.sweep_errors`` judges the five second-conversion
codes at each end. The decks are written by ``benches/alignment_deck.py``, one ngspice and one
folder a run, run in parallel (``ALIGNMENT_WORKERS``, all cores by default). At one corner on a
shared machine with two runs at a time it took 11 to 18 minutes.

Counters
--------

ripple_counter takes all 16 phases. It holds eight phase_sense stages, one clock shifter and two
7-bit ripple counters of static toggle flops.

- phase_sense is a pair of 1 um nfet_01v8 inputs, the size of a fine quantizer input, with a
  diode-connected PMOS on each drain and a 0.42/1.5 um tail. It reads an odd phase against the
  even phase of its own cell, so a low phase level of 0.3 to 1.0 V (design review D3) is not
  mistaken for a high one.
- The stage on ph1 and ph2 clocks the counters. Each of the other seven pairs carries an identical
  stage whose outputs go nowhere, so every phase carries the same readout load: one pulsed_buffer
  input, one phase_sense input and 4 fF of wire estimate (2 fF in fine_quantizer and 2 fF in
  ripple_counter).
- Each stage has a 0.42 um NMOS from its odd input to VSS. On ph1 it is driven by the clear and
  pulls ph1 down while the ring is in reset (see ``doc/failures/count_runt_ff.rst``). On the other
  pairs it is held off and only matches the load.
- The eight tails are switched by a buffered copy of the enable, so the stages draw no current
  while the gate is closed.
- The clock shifter copies the two diode currents, at twice their size, into two output nodes.
  ``out_a`` is pulled down while ph1 is above ph2 and up while ph2 is above, ``out_b`` the other
  way, and an inverter on each makes ``clk_a`` and ``clk_b``. The two paths are alike, so the
  counters see their edges with the same delay.
- The gate acts on the output nodes. A PMOS on each, gated by the enable, holds both clocks low
  once the enable falls. A clock pulse under way at that moment is cut short. Its rising edge was
  already counted or is a runt on the counter next to its edge, which the decode never reads.
- The toggle flop is a static master-slave flop with transmission gates and a local clock
  inverter. Its ``carry`` output, a static inverter, clocks the next stage and feeds its own
  master, and ``q`` drives the logic. The clear forces the slave to zero and the master to match
  through two NAND gates. No node floats, so every stage after the first is clocked from a
  restored output (see ``doc/failures/counter_full_speed.rst``).

Because the gate acts after the clock delay, the counters stop counting edges that cross less
than that delay before the gate closes. The decode reads each counter at least four phase steps
from its own edge, and the gate closes about half a step after the latches decide, so the delay
must stay under about 4.5 steps, less the spread of the latch decisions. The ``readout_count``
deck prints it as ``clock_delay_top_ps``.

Device counts (MOSFETs):

=====================================  =========  ==========  =====
Block                                  first cut  TSPC cells  now
=====================================  =========  ==========  =====
phase_sense                            -          -           6
clock shifter                          15         11          14
flip-flop                              19         14          24
ripple_counter                         296        221         404
clock_driver                           126        144         144
=====================================  =========  ==========  =====

ripple_counter now holds eight sense stages, one clock shifter, 14 flops and six transistors of
enable and clear buffers. Its 404 transistors add about 180 to the converter, which the CPU time
of a conversion will show.

clock_driver's count includes the 23 transistors of the replica and its gate latch, the 27 that
the starved delay stages add and 8 node capacitors. The first cut's also had a metal capacitor as
the PHIBUF load copy.

Measured by the ``readout_count`` deck, which counts ideal phases through 300 Ohm over an 80 ns
window with the enable opened under the clear, at 0.05, 0.2 and 1.0 GHz and at 1.2 times the
fastest ring of the corner (1.8 GHz at ff, 1.44 GHz at tt, 0.96 GHz at ss), with 60 ps edges.
The 7-bit counts are compared modulo 128, since the fastest rate at ff passes 127 periods. The
dummy pairs share one 300 Ohm source.

Run of 20 December, ``signoff sim benches/blocks/readout.toml readout_count --corner ff --at
temp=-40`` (1.89 V):

=====================================  ===============
Figure                                 ff, -40 C
=====================================  ===============
count_errors, all four rates           0
count_invalid                          0
current at 0.2 GHz (uA)                397.0
current at 1.0 GHz (uA)                523.8
current at 1.8 GHz (uA)                640.6
clock_delay_top_ps (1.8 GHz)           148.4
terminal_max_v (V)                     2.057
=====================================  ===============

The clock delay is 155 to 158 ps at the lower rates. The current at 0.2 GHz is mostly the eight
sense tails and the sink mirror of the clock shifter, against 167.6 uA for the whole of the first
cut's counter at ff and 27 C. The clock delay is 3.6 phase steps of a 1.5 GHz ring, which leaves
less than one step of the 4.5 that the decode allows. The ``alignment_cold`` row will test it once
the compact core reaches that speed. A 0.42/1 um tail drew 472 uA at 0.2 GHz in an earlier
version of the deck, against 397 uA here, and gave a shorter delay in the scratch deck of
``doc/failures/counter_sense_stage.rst``.

At ss with the die at -40 C (1.71 V, phase low level 0.3 V), run of 20 December, ``signoff sim
benches/blocks/readout.toml readout_count --corner ss --at temp=-40``, count_errors and
count_invalid are 0 at 0.05, 0.2, 1.0 and 0.96 GHz. The current is 207.6 uA at 0.2 GHz and 314.4
uA at 1.0 GHz, terminal_max_v is 1.865 V, and clock_delay_top_ps is 288.3, which is 3.7 steps of a
0.8 GHz ring. The slowest ring at ss and -40 C (the bottom of the range) is covered only by the
0.05 GHz rate, whose edges are as fast as the others'. The tt column has not been run.

The terminal pairs of the counter are in ``doc/failures/counter_overshoot.rst``.

The alignment bench on these cells, run of 20 December, ``signoff sim signoff/elkvco.toml
alignment --corner ff`` with ``ALIGNMENT_WORKERS=1``, on the drawn core in the tree at the time:

======  ===========  ==============  ==============================  =============
End     period (ns)  decode_errors   second conversions              skew (steps)
======  ===========  ==============  ==============================  =============
bottom  3.1150       0               399, 403, 407, 411, 415         0.09 to 0.10
top     1.2245       0               1019, 1023, 1027, 1031, 1035    0.25
======  ===========  ==============  ==============================  =============

The same run covered the ``alignment_cold`` row (ff with the die at -40 C): decode_errors 0 at both
ends, periods 6.3943 and 1.3284 ns, second conversions 195 to 211 and 944 to 960 in steps of four,
and a skew of 0.05 and 0.23 steps. Note that this drawn core runs far below the 1.5 GHz that the
clock delay was judged against above, so these runs do not test the delay at full speed.

The ``readout_stop`` and ``readout_release`` decks take the new port list but were not run on these
cells, and neither were the ``readout_buffer``, ``readout_quantizer`` and ``timing_cosim`` decks.

Phase loads
-----------

The ring bench (``benches/ring.sp`` with ``benches/ring_post.py``) loads the drawn core with the
fine quantizer and ripple_counter and prints the spread of the 16 step times after the first
period, as (longest - shortest) / mean, at the bottom, middle and top of the range.

Runs of 20 December, ``signoff sim signoff/elkvco.toml ring --corner`` tt, ss and ff, on the drawn
core in the tree at the time. The core was being redrawn between the runs, and its extraction
carried a mean of 9.55 fF of wiring on each phase in the tt and ff runs and 9.36 fF in the ss run.

======  ======  ======  ======  ===================  ===========
Corner  bottom  middle  top     step_spread_pct      mode_errors
======  ======  ======  ======  ===================  ===========
tt      2.135   1.930   1.845   2.135                0
ss      6.363   2.624   2.257   6.363                0
ff      1.879   1.848   1.848   1.879                0
======  ======  ======  ======  ===================  ===========

Figures are spreads in percent. At the ss bottom the ring makes only 70 steps in the window, so the
mean step times rest on about three periods.

With the two 2 um shifters on ph1 and ph2 alone the spread was 50 to 54% on the schematic core
(design review L5).

Counter start
-------------

The ``readout_release`` deck (``benches/blocks/readout_release.sp``) runs clock_driver, the ring
core, the fine quantizer and the counters through two conversions from the reset state, the
first on a 6 ns clock as in the ``alignment`` bench. The first sample moves over a ring period in
four steps, so that the ring enters reset at four phases. The deck counts the rises of ph1 and ph2
between the release and the gate closing, allows one more for a rise within 150 ps of the gate, and
compares them with both counters. It prints ``release_count_errors``, ``release_count_invalid``
and ``release_phase_gap_v``, the smallest ph2 minus ph1 at a release.

====================================  ======================  ====================
Cells, ff, gate 0.65 V                release_count_errors    release_phase_gap_v
====================================  ======================  ====================
before the fix                        2                       (not printed)
M11 alone                             1                       0.081
M11 and the ph1 pull-down             0                       0.846
the same with the new clock_driver    0                       0.861
====================================  ======================  ====================

These runs used the ring core of the README's CI run, and all but the last its clock_driver. They
were run on 20 December with ngspice on the deck and the corner's model header.
