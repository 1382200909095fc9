Mismatch run
============

The ``mismatch`` deck (``benches/mismatch.sp``, configuration ``benches/mismatch.toml``) runs the
ring core with its real loads, the fine quantizer and the ripple counter, and 5 fF on each quantizer
output. The tail gate is held at 0.86 V, the middle of the range, through 1 kOhm and 1.5 pF. PHIBUF
comes from a transistor inverter of the size of clock_driver's output stage (12 um PMOS, 4 um NMOS),
so the eight latches see real edges on one shared net. Each signoff sample is one mismatch draw with a
fixed seed, and ngspice keeps that draw across the resets inside the deck. The converter model takes
the step pattern and the latch offsets of each sample from this deck.

Figures
-------

Every sample prints the figures below. Step indices follow ``elkvco.ring.events``: step k (0 to 7)
is the rising crossing of pair k+1 (ph(2k+1) against ph(2k+2)), and step k+8 is its falling crossing.

=============================  =====  ==========================================================
Figure                         Unit   Meaning
=============================  =====  ==========================================================
step_spread_pct                %      (longest - shortest) / mean of the 16 mean step times
step_share_0 .. step_share_15         each mean step time over the mean step
mode_errors                    steps  steps out of ring order in the free-running window
latch_offset_ps_0 .. _7        ps     sampling instant of latch k less the mean of the eight
latch_offset_ps_max            ps     largest magnitude of the eight
edge_offset_ps_0 .. _15        ps     sampling instant at each step less the mean of the sixteen
edge_offset_ps_max             ps     largest magnitude of the sixteen
latch_delay_ps                 ps     mean sampling instant after the PHIBUF rise
latch_bracket_ps               ps     widest interval left around any step's instant
latch_unbracketed                     steps whose strobes all fell on one side of the crossing
latch_invalid                         decisions read between 10% and 90% of the supply
=============================  =====  ==========================================================

A latch's instant is the mean of its instants at its rising and its falling step. The voltage offset
of a latch moves the two in opposite directions, so it shows in the edge offsets and cancels in the
latch offset. A positive offset means a later sample.

The step times come from a first run without strobes. The ring is released at 2.2 ns and the deck
stops at 12 ns, and the first period is left out, as in the ``ring`` bench.

Latch sampling instants
-----------------------

Each run strobes PHIBUF sixteen times, about 1 ns apart and stepping round the ring by an odd number
of steps, so that every strobe meets a different one of the 16 crossings. Each latch's decision
tells on which side of its own crossing it sampled, and the instant is found by bisection over
three runs. The first run spreads the strobes over 120 ps to find the threshold common to all
latches, and the next two halve a 96 ps window about it at each step, so the instant is known to
about 12 ps either way (half of ``latch_bracket_ps``).

Two effects of the strobe itself set how the offset is measured:

- A strobe disturbs the pair that it samples before the crossing, so the crossing measured in the
  same run moves with the strobe. The deck therefore takes as reference the crossing two or three
  steps earlier, which comes before the PHIBUF rise, and adds the free-running time from that step
  to the sampled one. The offset is then relative to the ring as it would run without the strobe.
- The strobes slow the ring, by about 20 to 40 ps each (``creep`` in the deck), so every run places
  its strobes from the references of the run before.

The strobes are 0.55 ns wide where the converter's PHIBUF is about 1.3 ns, so that sixteen fit in a
short run. Only the rising edge sets the sampling instant, and every decision is read 0.2 ns before
the next strobe. ``elkvco/mismatch.py`` turns the echoed strobe records into the figures (the
threshold at each step is the split of its observations that misreads the fewest), and
``tests/test_mismatch.py`` checks it.

A step whose strobes of the last two runs all fell on one side of its threshold (near the edge of
the window or outside it) keeps only the first run's bound on the other side, so its bracket is
wide and its instant is the middle of a wide interval. Such samples are marked in the tables below,
and their latch figures should not be used as measured values.

Running
-------

The deck runs at ss and ff, each at -40 and 125 C, with ten samples (seeds 1 to 10)::

    signoff sim benches/mismatch.toml mismatch --corner ss --samples 10 --at temp=-40 -j 4 --out build/mc/ss_cold
    signoff sim benches/mismatch.toml mismatch --corner ss --samples 10 --at temp=125 -j 4 --out build/mc/ss_hot
    signoff sim benches/mismatch.toml mismatch --corner ff --samples 10 --at temp=-40 -j 4 --out build/mc/ff_cold
    signoff sim benches/mismatch.toml mismatch --corner ff --samples 10 --at temp=125 -j 4 --out build/mc/ff_hot

``--at temp`` sets ``.temp`` in each run and leaves the corner's process, supply, resistors and
capacitors as they are. A sample takes 1.8 to 2.0 minutes of one core, so the four runs take about
19 minutes on four cores. Each sample's figures are in the run's ``spec/values.csv`` and in its
folder's ``post.log``.

The tables below were made by these commands with ``-j 1`` and the output under
``build/mc_work``, two runs side by side, on the schematic netlists of ``make netlist``. The
counters were the reworked ones of ``doc/timing.rst`` (clock shifter of 10 and toggle flop of 14
MOSFETs). Their schematics did not change between the netlist and the last run, and every sample
of every run used the same netlist of all seven cells. The top of the range
(1.07 V) was not run. The tail gate is the deck parameter ``vgate``, so ``--at vgate=1.07`` should
run it at the same cost, but that was not tried.

Results
-------

Worst and mean over the ten samples of each run. A bracket above 50 ps marks a sample in which the
search lost at least one step (see above). The latch figures of such a sample are the middle of a
wide interval, and the rows "without them" leave those samples out. Without
mismatch the free-running part of the deck spreads the steps by 53.6% at ss, -40 C and 49.8% at
ff, 125 C (an earlier state of the deck with the same free-running run, ``signoff sim
benches/mismatch.toml mismatch --corner ss`` and ``--corner ff`` with no samples).

ss, -40 C (wide brackets in samples 1, 5, 6 and 8):

=================================  =======  ======
Figure                             Worst    Mean
=================================  =======  ======
step_spread_pct                    76.2     65.7
latch_offset_ps_max                37.6     17.3
latch_offset_ps_max without them   16.4     12.0
edge_offset_ps_max                 70.4     28.7
edge_offset_ps_max without them    22.2     19.2
latch_bracket_ps                   126.6    49.4
latch_delay_ps                     152.4    148.3
=================================  =======  ======

ss, 125 C (wide bracket in sample 9):

=================================  =======  ======
Figure                             Worst    Mean
=================================  =======  ======
step_spread_pct                    54.2     48.9
latch_offset_ps_max                26.0     12.6
latch_offset_ps_max without it     15.7     11.1
edge_offset_ps_max                 48.7     20.7
edge_offset_ps_max without it      25.2     17.6
latch_bracket_ps                   197.1    42.7
latch_delay_ps                     156.1    150.6
=================================  =======  ======

ff, -40 C:

=================================  =======  ======
Figure                             Worst    Mean
=================================  =======  ======
step_spread_pct                    69.3     61.0
latch_offset_ps_max                14.8     9.6
edge_offset_ps_max                 18.2     14.8
latch_bracket_ps                   30.1     27.3
latch_delay_ps                     91.2     86.0
=================================  =======  ======

ff, 125 C:

=================================  =======  ======
Figure                             Worst    Mean
=================================  =======  ======
step_spread_pct                    57.4     53.3
latch_offset_ps_max                12.6     9.2
edge_offset_ps_max                 18.2     15.7
latch_bracket_ps                   27.7     25.8
latch_delay_ps                     99.8     97.0
=================================  =======  ======

Every sample gave 0 mode errors. Two ss cold samples each had one decision read between 10% and
90% of the supply, which was left out.

The step spread is dominated by the counter load on ph1 and ph2 (``doc/failures/step_spread.rst``),
and mismatch adds to it most at the cold corners (``doc/failures/step_spread_mismatch.rst``). The
latch offsets of the well-bracketed samples, 12 to 16 ps at worst, are the size of half their
brackets (12 to 17 ps), so the three-run search resolves them only coarsely.

A finer search was run on seeds 1 and 2 at ss, -40 C, with six search runs in place of three (the
count of the ``repeat`` that holds the search), by ``signoff sim benches/mismatch.toml mismatch
--corner ss --samples 2 --at temp=-40`` on that copy of the deck. It left brackets of 6.5 and 6.1
ps and took about 3.3 minutes a sample:

===================  ==============  ==============
Figure               seed 1          seed 2
===================  ==============  ==============
latch_offset_ps_max  13.2 (37.6)     18.5 (10.7)
edge_offset_ps_max   14.0 (70.4)     20.6 (19.2)
latch_bracket_ps     6.5 (126.6)     6.1 (29.0)
latch_delay_ps       148.8 (143.7)   149.5 (149.1)
===================  ==============  ==============

The figures in parentheses are the three-run values of the same samples. The latches do have
offsets of 10 to 20 ps at ss cold, about 0.1 of a step, and the three-run values are within about
half their bracket of the finer ones. The wide bracket of seed 1 came from step 5, whose threshold
lay between the last strobe and the window edge, and not from a large offset. A six-run search at all four conditions
would take about 33 minutes on four cores.
