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
``doc/failures/count_runt_ff.rst``). The clock shifters now follow ph1 against ph2 without
hysteresis while the gate is open, and ripple_counter pulls ph1 down during the clear, so ph1 is
0.85 V or more under ph2 at the release in the ``readout_release`` deck.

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

ripple_counter keeps its ports. It holds two clock shifters and two 7-bit ripple counters of TSPC
toggle flops.

- The clock shifter is a differential pair with a mirror load that reads ph1 against ph2, so a low
  phase level of 0.3 to 1.0 V (design review D3) is not mistaken for a high one. Its tail is
  switched by the enable. Once the enable has fallen, a second tail path through M6 (gated by the
  shifter's own clock) and M11 (gated by the enable's complement) keeps the tail on until a
  started clock pulse ends, so a closing enable never cuts it short. While the enable is high
  that path is off, because with both phases near VDD its extra current gave the shifter 0.18 V
  of hysteresis (see ``doc/failures/count_runt_ff.rst``). Two series PMOS hold the sense node at
  VDD once the enable is low and the clock has fallen (see ``doc/failures/shifter_reenabled.rst``).
- One inverter makes the enable's complement for both shifters.
- An NMOS pulls ph1 to VSS while the clear is high. The ring resets the odd phases only to its tail
  node, which settles slowly at the bottom of the range, and without the pull-down ph1 could still
  be within 0.1 V of ph2 at the release. Once the clear falls, ph1 can rise again only to about
  VDD minus a threshold through the ring's own reset device, so it is well under ph2 at the
  release. The clear is high only while the ring is in reset.
- The toggle flop is the nine-transistor TSPC flip-flop with its data input taken from its own
  inverting output, an NMOS that clears the precharged node, two weak keepers on that node (see
  ``doc/failures/toggle_flop_keepers.rst``) and an inverter that drives the logic. A second
  inverter after that one makes a restored inverting output, which clocks the next flop, so the
  dynamic node of a flop carries only its own gates (design review L6,
  ``doc/failures/counter_full_speed.rst``).

Device counts (MOSFETs):

=====================================  =========  =====
Block                                  first cut  now
=====================================  =========  =====
clock shifter                          15         11
flip-flop                              19         16
ripple_counter (2 shifters, 14 flops)  296        249
clock_driver                           126        144
=====================================  =========  =====

clock_driver's count includes the 23 transistors of the replica and its gate latch, the 27 that
the starved delay stages add and 8 node capacitors. The first cut's also had a metal capacitor as
the PHIBUF load copy.

Measured by the ``readout_count`` deck, which counts ideal-edged phases through 300 Ohm over an
80 ns window at 0.2, 1.0 and 1.3 GHz, with the enable opened under the clear. These figures are
from the shifter before M11 and the ph1 pull-down were added, and the deck has not been run again
since:

=====================================  =======  =======  =======
Figure                                 tt       ss       ff
=====================================  =======  =======  =======
count_errors                           0        4        0
count_invalid                          0        0        0
current at 0.2 GHz (uA)                100.5    80.7     167.6
current at 1.0 GHz (uA)                237.0    203.8    301.3
current at 1.3 GHz (uA)                284.6    242.1    348.4
terminal_max_v (V)                     2.110    2.028    2.168
=====================================  =======  =======  =======

At ss the lean counters are right at 0.2 and 1.0 GHz but read 101 and 99 instead of 105 and 104 at
1.3 GHz, where the phases' low level is 0.3 V. The ring at ss runs at 0.74 GHz at the top of the
range (``alignment`` bench), so this case lies beyond the ring, but the deck judges it and it is not
met (see ``doc/failures/counter_speed_ss.rst``). The first cut, in the same deck at ff, counted
without error at 176.0, 390.6 and 464.9 uA.

At ff with the die at -40 C (``signoff sim benches/blocks/readout.toml readout_count --corner ff
--at temp=-40``), the flops clocked from the dynamic node read 4 counts wrong over the three
frequencies, and with the restored output 0, at 168, 296 and 343 uA, with terminal_max_v
2.237 V against 2.224 V. The fastest ring of the compact drawing (not landed) there is 0.83 GHz (a period of
1.21 ns at the top, ``alignment`` bench), so 1.3 GHz is 1.56 times it.
terminal_max_v is the largest excursion of any internal node of both shifters and of the first,
second and last flop of each bank beyond a rail, which bounds every terminal pair from above. The
counters do not meet the 1.95 V terminal limit at ff, and neither did the first cut (see
``doc/failures/counter_overshoot.rst``).

The ``readout_stop`` deck, which closes the gate next to a ph1 or a ph2 rise and bisects the last
counted edge, fails at ff. The counter next to its edge reads 23 (before M11) and 7 (with M11)
where 2 to 5 are allowed, so the stop aperture it prints is not meaningful (see
``doc/failures/stop_runt_count.rst``). The decode never reads that counter, and the far one reads
right. The ``readout_buffer``, ``readout_quantizer`` and ``timing_cosim`` decks were not run again
on these cells.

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
