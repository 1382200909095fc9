Conversion timing
=================

clock_driver turns the logic's controls (phis_req, count_clear and the calibration select cal)
into the sampler, ring and readout clocks. Every edge of a conversion follows from an edge of
phis_req: its rise ends the count and its fall starts the hold.

- PHIBUF is a pulse of 1.3 to 1.6 ns started by the rise of phis_req. It powers the eight pulsed buffers of the
  fine quantizer, which sample the odd phases against the even ones.
- The counter gate (``cnt_en``) closes when a replica pulsed buffer decides, and reopens at the
  capture, while the counter clear is held and the ring is in reset.
- Track starts after PHIBUF has fallen, and the ring is forced into reset about 1 ns after it.
- At the fall of phis_req (hold) the track switch opens, the bottom plate steps, and the ring is
  released 2.7 to 3.4 ns later.

Edges
-----

Measured by the ``timing_driver`` deck (``benches/blocks/timing_driver.sp``), which drives the
controls through standard-cell-sized buffers, loads PHIBUF with a fine quantizer whose phases are
held still, and runs two conversion cycles. Times are from the 50% crossing of phis_req or of the
edge named, in ps unless marked.

=====================================  =======  =======  =======
Edge                                   tt       ss       ff
=====================================  =======  =======  =======
PHIBUF rise after phis_req             155.5    202.1    130.8
PHIBUF width (ns)                      1.394    1.578    1.317
PHIBUF rise and fall, 10 to 90%        70, 69   76, 73   71, 71
latch decision after PHIBUF            178.1    230.0    148.3
cnt_en fall after PHIBUF               282.2    360.9    239.6
cnt_en fall after the latch decision   104.1    131.0    91.3
cnt_en fall, 90 to 10%                 143.8    165.9    129.8
track start after PHIBUF low           229.7    315.3    169.9
reset start after PHIBUF low           1168     1350     1050
cnt_en reopen after cnt_clr            -39      -17      -40
track end after phis_req fall          182.1    232.5    149.8
release after phis_req fall (ns)       2.898    3.355    2.669
rst against rstb, rise and fall        10, 10   20, 17   -8, 6
=====================================  =======  =======  =======

In the second cycle the gate closes as in the first, within 0.1 ps of the same skew at every
corner, so it closes on every conversion and not only on the first.

Counter gate
------------

The first cut closed the counters from the PHIBUF driver's input, 0.26 to 0.34 ns before the fine
quantizer's latches decided, which is 3.5 to 4.6 phase steps at the top of the range at ff against
a decode margin of four steps. The gate is now timed by a replica of the quantizer's own latch:

- ``xreplica`` is an instance of pulsed_buffer inside clock_driver on the same PHIBUF net as the
  eight real ones. Its inputs are tied so that it decides low every time (inp to VSS, inn to VDD).
- Its hold latch is the gate latch, and its output is ``cnt_en`` itself. The decision pulls
  ``cnt_en`` low through the latch's own pull-down, one gate after the regenerative pair.
- A PMOS driven by the inverted count_clear (``Mgset``, 2 um) sets the latch again at the capture,
  while the ring is in reset. Without it the latch would hold its first result for ever and the
  gate would never close on a later conversion (design review V2).

The gate opens with the rising edge of the counter clear (a few tens of ps before ``cnt_clr``
crosses half supply), about 10 ns before the clear falls and the ring is released, so count_b never
sees a runt at the start of the count (D5). The count_enable input of clock_driver is no longer
used. It stays in the port list so that elkvco_core and the logic are unchanged.

The skew figure is the fall of ``cnt_en`` through half supply against the median decision of the
eight quantizer latches, a decision being the moment when the two outputs of a latch are half a
supply apart. In phase steps at the top of the range (vg 1.07 V), from the ``alignment`` bench:

======  ============  ===============  ========================
Corner  period (ns)   skew (steps)     decode_errors
======  ============  ===============  ========================
tt      1.051         1.53             0
ss      1.360         1.49             0
ff      0.856         1.63             0
======  ============  ===============  ========================

The skew is 1.49 to 1.63 steps where the target is one step, so the target is not met. Most of it
is the replica latch's own pull-down discharging the gate wire; a buffer after the latch was tried
and added 18 ps at ff (``timing_driver`` deck). The decode margin is four steps, and at the top of
the range the sweep of the count end shows it intact at every corner: each quarter period adds
exactly four raw codes.

The CI run of the README, with the final ring core, found 2 decode errors at ff at the bottom of the
range (tail gate 0.65 V, period 2.12 ns). The second conversion read 568, 572, 592, 596 and 584
across the sweep instead of 568 to 584 in steps of four. The two high codes sit at P = 0 and 4,
where the decode takes count_b, so count_b counted one edge too many, which is the runt at the
start of the count of design review D5. This is not fixed yet, and the row is on the pending list.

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
shared machine with two runs at a time it took about 14 minutes.

Counters
--------

ripple_counter keeps its ports. It holds two clock shifters and two 7-bit ripple counters of TSPC
toggle flops.

- The clock shifter is a differential pair with a mirror load that reads ph1 against ph2, so a low
  phase level of 0.3 to 1.0 V (design review D3) is not mistaken for a high one. Its tail is
  switched by the enable, and held on by the shifter's own clock once a pulse has started, so a
  closing enable never cuts a clock pulse short. Two series PMOS hold the sense node at VDD once
  the enable is low and the clock has fallen (see ``doc/failures/shifter_reenabled.rst``).
- The toggle flop is the nine-transistor TSPC flip-flop with its data input taken from its own
  inverting output, an NMOS that clears the precharged node, two weak keepers on that node (see
  ``doc/failures/toggle_flop_keepers.rst``) and an inverter that drives the logic. Each flop clocks
  the next from its inverting output.

Device counts (MOSFETs):

=====================================  =========  =====
Block                                  first cut  now
=====================================  =========  =====
clock shifter                          15         10
flip-flop                              19         14
ripple_counter (2 shifters, 14 flops)  296        216
clock_driver                           126        110
=====================================  =========  =====

clock_driver's count includes the 24 transistors of the replica, and the first cut's also had a
metal capacitor as the PHIBUF load copy. The whole converter loses 96 MOSFETs.

Measured by the ``readout_count`` deck, which counts ideal-edged phases through 300 Ohm over an
80 ns window at 0.2, 1.0 and 1.3 GHz, with the enable opened under the clear:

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
terminal_max_v is the largest excursion of any internal node of both shifters and of the first,
second and last flop of each bank beyond a rail, which bounds every terminal pair from above. The
counters do not meet the 1.95 V terminal limit at ff, and neither did the first cut (see
``doc/failures/counter_overshoot.rst``).

The ``readout_stop``, ``readout_buffer``, ``readout_quantizer`` and ``timing_cosim`` decks were not
run again on these cells, so the counters' stop aperture, which would turn the ``cnt_en`` crossing
into the instant when the counters stop, is not yet measured.
