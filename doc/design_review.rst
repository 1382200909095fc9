Design review
=============

The plan was reviewed against the specification before any design work (D rows), the first
transistor cut was reviewed against the revised plan (R rows), and the revision itself once more (V
rows). The landed converter with its first drawn ring core was reviewed next (L rows), and the plan
revised for it once more (N rows). C rows are two cases found later in the measurements, and X rows
cases found in our own runs. Each row gives the failing case, its
severity, the fix, and the test or run that covers it. Where a test does not exist yet, the row says
so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Calibrating tap 16 at ss, 1.71 V, -40 C: a transmission gate is hundreds of kilohms from
       0.9 to 1.2 V, so neither the tap nor VIN charges the hold node, and a break gate in the ring
       stalls its edges.
     - fatal
     - Bootstrapped VIN and calibration switches onto the hold node; NMOS tap switches with a
       static boost. The ring has no transmission gate at all: enable devices inside every inverter
       open it at the break (doc/failures/ring_speed.rst).
     - ``input_tap_step`` block deck (overdrive 0.54 V at ss, tap 15 to 16 within 0.58 mV after
       15 ns); tap conversions in ``convert`` start in track from the previous tap. Repeated
       conversions at a mid tap at ss are not run yet.
   * - D2
     - 1.35 V in at ss cold: the tail leaves saturation and the top segment loses codes.
     - fatal
     - The sampler attenuates the held input to 0.7 vin + 0.125 V, and the tail is short and wide
       with light degeneration, so it stays saturated at 1.07 V at ss (R1, V1).
     - ``ring_sweep`` block deck (doc/ring_core.rst: vt 0.43 V and the tail saturated at 1.07 V at
       ss), then ``convert.segment_min_codes`` at every corner.
   * - D3
     - 0.75 V in at ff, 125 C: the phase low level reaches about 1.0 V and a ground-referenced
       reader never sees a low.
     - serious
     - Every reader senses an odd phase against the even phase of its own cell.
     - ``readout_*`` block decks at 1.0 V low level (ff) and 0.3 V (ss); ``convert`` at ff.
   * - D4
     - Sampling at P = 4 or 12 on the fastest ring: the counter choice has four steps of margin.
     - serious
     - The counter gate is cut by a replica of the PHIBUF path (9 to 21 ps after PHIBUF in the
       ``timing_driver`` deck). The ``readout_buffer`` and ``readout_stop`` decks show that the
       gate must fall 279 to 352 ps after PHIBUF to match the latch decision, so the replica still
       lacks about 0.3 ns of delay: three steps at tt and up to six at ff on the fastest ring.
     - ``alignment`` sweep (``make alignment``): 0 decode errors at tt. Not run at ss and ff, and
       not in CI; the skew above makes ff the corner to watch.
   * - D5
     - count_b takes a runt when its enable opens at release with ph2 high.
     - serious
     - Enables open while the clear is held, 1.6 to 1.9 ns after it, and the ring is released
       about 1.5 ns after the bottom-plate step.
     - ``readout`` block decks (no count from the enable-while-clear sequence); ``function`` and
       ``alignment``. The ``alignment`` bench of the README's CI run shows count_b one period high
       at ff with the gate at 0.65 V, so the runt is back with the new counters and the row is
       pending.
   * - D6
     - A full-scale step to 1.35 V maps beyond tap 32, so the code wraps.
     - serious
     - Raw codes are clamped to the table and the code saturates at 0 and 255; the step bench steps
       between the centres of codes 0 and 255 and measures the unrounded error.
     - ``step`` bench; ``tests/test_measure.py`` (clamp and saturation). The calibration logic
       that will clamp in service is not built yet.
   * - D7
     - One CI run takes about 85 minutes on 8 cores.
     - serious
     - Conversions start from an operating point near the end of track (taps from the previous
       tap); one ngspice process and folder a conversion, all cores busy; the step is chosen by a
       convergence check; the overrun is stated in the README.
     - The README records the CPU time a conversion at every corner and the CI time. The midpoints
       at ss and ff run in make corners, outside CI.
   * - D8
     - The model's count window differs from the transistors' by the release and PHIBUF delays.
     - serious
     - The model's ring run is to be driven through the clock driver netlist.
     - Not covered yet: the model is not built (signoff/pending).
   * - D9
     - A latch powered only during PHIBUF is left at mid-rail and the bridge reads X.
     - minor
     - The latch holds its result until the next PHIBUF.
     - ``alignment`` and ``convert`` fail a conversion whose outputs are not at a rail at capture.
   * - D10
     - Feed-forward across the closure fights the main path at launch.
     - minor
     - The twist (ph13 to ph1, ph14 to ph2, ph15 to ph3, ph16 to ph4).
     - ``ring`` bench, ``ring.mode_errors``.
   * - D11
     - The fast-charge PMOS conducts backward once the gate passes VDD + Vtp.
     - minor
     - Its gate and well follow the boosted node.
     - ``input_step`` block deck. The boost is now about 0.75 VDD by design (1.32 to 1.43 V at ff),
       so that the gate stays within 1.95 V of a hold node that sits below the bus (doc/sampler.rst).
       The terminal pairs are judged by the ``terminals`` bench (R8).
   * - D12
     - Only the break links carry a gate, so two of 16 steps are longer.
     - minor
     - Every inverter carries the same enable devices.
     - ``ring`` bench, ``ring.step_spread_pct``. With equal loads the spread is 0.3 to 0.4%
       (``ring_sweep`` deck), but the two clock shifters load ph1 and ph2 only and give 41 to 86%
       (doc/failures/step_spread.rst). The DNL row needs the model and the mismatch run.
   * - D13
     - Track starts before the latches close and moves the code by 0.4 raw codes.
     - minor
     - Track starts after PHIBUF falls (118 to 247 ps after, ``timing_driver`` deck).
     - ``step`` bench.
   * - D14
     - The 47 dB stretch does not fit the noise table.
     - minor
     - Stated; the stretch row gates nothing.
     - ``model`` bench, not built yet.
   * - C1
     - The alignment check had no row, so a gate 4.2 steps late would pass every row while 2.5% of
       conversions are 16 codes off.
     - serious
     - A project row ``alignment`` (decode_errors at most 0 at every corner) on the sweep of the
       sampling instant at both ends of the range.
     - ``alignment`` bench; ``tests/test_measure.py`` (a 16-code slip in either direction).
   * - C2
     - INL taken from the rounded output passes errors up to 1.5 LSB.
     - serious
     - inl_max_lsb is the unrounded interpolation minus 8k + 4, from the table built from the tap
       conversions.
     - ``tests/test_measure.py::test_inl_is_unrounded`` (1.4 LSB reads as 1.4).
   * - R1
     - Tap 0 at ss, -40 C put 0.54 V on a 0.55 V LVT threshold (5 raw codes in the lowest
       segment), and the tail left saturation above a gate of 1.10 V.
     - fatal at ss
     - The sampler attenuates and shifts the held input to 0.7 vin + 0.125 V (0.65 to 1.07 V).
       The ring has LVT pull-downs, wider enables and a short, wide LVT tail with lighter
       degeneration, for at least 1.31 GHz/V at ss (doc/ring_core.rst).
     - ``ring_sweep`` deck at tt, ss and ff (slope 1.42 to 1.72 GHz/V at ss, 1.28 to 1.35 GHz/V in
       the middle of the lowest segment); ``convert.segment_min_codes`` at every corner in CI, on the
       schematic until the core is drawn.
   * - R2
     - The counter gate closed 3.5 to 4.6 phase steps before the latches decided at ff.
     - fatal at ff
     - A transistor-level replica of the quantizer's latch on the PHIBUF net pulls the gate down
       through a 2 um LVT device, and a small latch holds it (doc/timing.rst). The count_a runt at
       the release at ff is mended in the clock shifters and by a pull-down on ph1 during the clear
       (doc/failures/count_runt_ff.rst).
     - ``alignment`` bench at every corner in CI, and at ff with -40 C (row ``alignment_cold``).
       On the schematic ring core the skew at the top was 0.55, 0.58 and 0.49 steps at tt, ss and ff
       with no decode error (``benches/alignment.py`` runs of the counter rework).
   * - R3
     - The VIN and calibration paths held the same voltage 2.8 mV apart.
     - fatal
     - One sampling switch for both paths behind the calibration bus, with VIN entering through a
       clocked bootstrapped select and a 0.3 pF bus capacitor (doc/sampler.rst).
     - ``input_path`` deck (0.005 LSB or less at tt, ss and ff with the static select);
       ``convert.path_offset_lsb`` at every corner in CI.
   * - R4
     - Tap 16 ended the track 4.5 mV low under the bootstrap capacitor's kick through the string.
     - serious
     - A smaller bootstrap capacitor (0.1 pC kick), a 2.1 kOhm string, a 3600 um LVT power switch.
     - ``input_path`` and ``input_tap_step`` decks (largest tap error 0.094 LSB at ff);
       ``convert.inl_max_lsb``.
   * - R5
     - The loop was broken by enable devices, not the transmission gates that the specification
       names.
     - serious
     - Both forms run side by side in the ``ring_break`` deck; the enable devices are kept (README,
       Design).
     - ``ring_break`` deck at tt and ss (0.769 against 0.468 GHz at ss, top).
   * - R6
     - The benches started midpoints 2 ns before hold with the boost capacitor held by a source.
     - serious
     - Every conversion runs from the end of the previous count through the whole track. The
       operating point holds the sampler in hold and the ring in reset, the floating nodes start
       at the previous conversion's values, and no source touches the converter in the transient.
     - ``elkvco/bench.py``; ``tests/test_bench.py`` (start state of steps, midpoints and taps).
   * - R7
     - About 85 s of CPU a conversion, with the midpoints at ss and ff left out of CI.
     - serious
     - Leaner counters (296 to 216 devices), a shorter capture tail in the bench, and the largest
       step chosen by the convergence check of doc/simulation.rst on the drawn core (40 ps at tt and
       ss, 30 ps at ff). The midpoints now run at every corner in CI.
     - CPU a conversion and CI time in the README, from the CI run.
   * - R8
     - Switch terminals reached 1.96 to 2.10 V at ff.
     - serious
     - Switch wells tied to their own nodes, a boost of about 0.75 VDD, loaded delay chains in the
       sampler and clock_driver (doc/failures/select_chain_overshoot.rst,
       doc/failures/driver_overshoot.rst).
     - ``terminals`` bench (every device of the converter, generated from the netlist) with
       ``tests/test_terminals.py``. Still open at ff: the stack nodes of the break-link inverters
       in ring cells 1 and 2 (about 2.6 V; the clamps that held them broke the ring's start,
       doc/failures/break_link_overshoot.rst), clock_driver at 2.007 V and the counter outputs at
       2.17 V. The row stays on the pending list.
   * - V1
     - No shift alone fits the input into the tail's window at ss.
     - fatal at ss
     - Attenuation by 0.7 in the sampler (R1).
     - ``input_step`` deck: 0.646 to 1.059 V at ss, 0.651 to 1.071 V at ff; ``segment_min_codes``.
   * - V2
     - A replica latch with a fixed input never toggles after the first conversion.
     - serious
     - The capture sets the replica's latch again while the ring is in reset.
     - ``alignment`` bench judges the second of two conversions in a row.
   * - V3
     - The string budget could not reach 0.1 LSB.
     - serious
     - Kick cut five times, 2.1 kOhm string, end resistance inside the 0.8 Ohm budget. In the whole
       converter tap 1 still ends its track 0.18 LSB above its divider value at tt, and the VIN path
       holds 0.33 LSB low (doc/failures/path_offset_converter.rst), so this stays open.
     - ``input_path`` deck; the path offset of the convert bench.
   * - V4
     - No start state existed without a preset.
     - serious
     - As R6.
     - ``elkvco/bench.py`` as built.
   * - V5
     - 50 s a conversion was not supported by the measured levers.
     - serious
     - A 60 s budget, settings that move no code by more than one (doc/simulation.rst).
     - CPU a conversion and CI time in the README.
   * - X1
     - Crossed corners (ss at 125 C, ff at -40 C, ff at 1.71 V and 125 C, passives crossed against
       the transistors).
     - serious at ff, -40 C
     - The block testbenches ran once at each crossing (``make crossed``, doc/crossed_corners.rst).
       The counters lost count at 1.3 GHz at ff, -40 C, which the alignment bench saw as 2 decode
       errors at the top of the range. Every crossing put counter nodes above 1.95 V, and at ss,
       125 C the top segment of the ring held 17.3 codes on the block deck, close to the bound.
     - Project row ``alignment_cold`` (the alignment bench at ff, -40 C) in CI. The drawn ring
       core reaches only 0.55 GHz there, and the row is met (0 decode errors in a ``signoff sim``
       run on the extracted core). The counters' miss at 1.3 GHz comes back once the core is as
       fast as its schematic. The terminal pairs stay on the pending list.
   * - X2
     - A fine-quantizer latch wired with its two phases exchanged went unseen by the alignment
       bench at tt (0 decode errors, run on a patched copy), so no bench in CI guards the
       quantizer's phase wiring.
     - serious
     - Open. The planted circuit fault of CI is a unit slip in the quantizer's wire load on ph5,
       which the ring bench catches (22 steps out of order at tt on the schematic ring core).
     - Not covered yet. The function and INL rows of the convert bench are the next candidates.
   * - X3
     - The ring resets its odd phases only to the tail node, so at the bottom of the range at ff
       ph1 could still sit near ph2 at the release. The mend is a minimum NMOS in ripple_counter
       that pulls ph1 to VSS during the clear, which is a ring fault fixed in its load and also
       draws the tail node down in reset.
     - serious
     - Open at its depth. The ring core's own reset should hold the odd phases low; that changes the
       drawn core and was not done in this revision.
     - ``ring`` bench with the counter clear following the reset (0 steps out of order at every
       corner in the README's CI run) and the ``alignment`` bench.
   * - X4
     - Seven raw codes in the bottom segment at ss leave an output code missing. The start-up table
       does not follow temperature or supply.
     - serious
     - Stated in the README and pending list.
     - ``segment_codes`` in CI. No bench judges the table's drift.

   * - L1
     - The first drawn ring core carried 23.5 fF of wiring on each phase (one row of single-finger
       devices, each in its own guard ring, 69 um of channel track a phase) and ran 2.3 to 2.8
       times slower than its schematic. The segments fell to 12, 7 and 12 codes.
     - fatal
     - Open. A compact drawing in two rows of four cells back to back, with multi-finger devices
       sharing diffusion and shielded phase tracks, passed DRC and LVS at 9.36 fF a phase and
       1596 um2 (the 8 fF and 1 fF budgets missed, doc/failures/ring_core_wire_budget.rst), and
       holds 18.2 to 21.7 raw codes in the segments checked at tt and ff, but is not landed: at the
       steps that the convergence check allows on it (80 ps at tt and ss, 20 ps at ff) a clean
       CI run was on course for about 130 minutes (doc/simulation.rst, doc/ring_core_layout.rst, section
       Compact drawing).
     - ``ring_core.wiring_fF`` and ``ring_core.area_um2`` of the ring configuration;
       ``segment_codes`` on the extracted core in CI (pending).
   * - L2
     - A compact core alone leaves the bottom at ss, -40 C and the top at ss, 125 C near 12 codes.
     - fatal at a corner
     - Tail, degeneration and pull-downs sized as one case with the real readout load and 8 fF a
       phase: tail W 68 um, degeneration L 1 um, input NMOS and NMOS enables twice as wide
       (doc/failures/ring_hot_top.rst). That stage launched out of order on the drawn core at the
       top of the range, so the landed core keeps the first sizes and is open at ss.
     - ``segment_codes`` at tt, ss and ff in CI (pending at ss). The convert bench at ss, 125 C is
       not run in this revision, so that case stays on the pending list.
   * - L3
     - The sampler was sized against a stand-in tail, and the benches started the hold node up to
       40 mV off.
     - serious
     - The sampler decks carry the ring core and the fine quantizer on the hold node, and the
       conversion runner starts the hold node from a three-point transfer at each corner. That
       transfer was measured with the resized stage's tail, not the landed one (doc/sampler.rst).
     - ``input_step`` deck at tt, ss and ff on the resized stage; not yet run on the landed core
       (pending). ``tests/test_bench.py`` for the transfer table.
   * - L4
     - The string's 0.29 mA crossed the 1.5 Ohm foot switch and the reference source only while
       calibrating, so the table carried -0.2 to +0.1 LSB that service did not.
     - serious
     - The foot switch is three times as wide (0.020 to 0.026 LSB at tap 1 inside the IP), the
       plates take VREFN at the pin, and the benches drive both reference pins through 0.25 Ohm,
       which the README states as the largest source impedance the IP needs.
     - ``input_reference`` deck at tt, ss and ff; the project row ``path_offset``
       (``convert.path_offset_abs_lsb``, at most 0.25 LSB) at every corner in CI.
   * - L5
     - The counters' clock shifter loaded ph1 and ph2 alone and spread the 16 step times by half.
     - serious
     - Open. A sense stage no larger than a fine quantizer input, with an identical dummy on every
       other phase pair, was built and gave 1.9 to 2.4% at tt and ff and 6.4% at the bottom at ss
       on the drawn core, but it is not landed, because with it a conversion cost about half as
       much CPU again and CI ran past its time limit (doc/failures/counter_sense_stage.rst).
     - ``ring.step_spread_pct`` printed at every corner (pending).
   * - L6
     - The second counter flop, clocked from the first flop's dynamic node, missed every third
       edge at 1.3 GHz at ff, -40 C.
     - serious
     - Every flop after the first is clocked from a restored output, a second inverter after the
       one that drives the logic (two MOSFETs a flop). Static toggle flops, which counted right at
       1.8 GHz at ff, -40 C, are not landed, as L5 (doc/failures/counter_full_speed.rst). The
       compact drawing's fastest ring is 0.83 GHz there (ff, -40 C, top).
     - ``readout_count`` deck at ff, -40 C: 0 count errors at 0.2, 1.0 and 1.3 GHz (4 before);
       ``alignment_cold`` in CI on the landed first drawing; on the compact drawing the bench at
       ff, -40 C gave 0 decode errors, and 2 with the flops clocked from the dynamic node.
   * - L7
     - The step rule on whole raw codes allowed only 10 to 20 ps on a full-speed ring, which no CI
       could hold.
     - serious
     - The step is judged on the continuous phase count at the sampling instant: calibrated
       midpoint within 0.1 LSB, segment length within 2% and step spread within 2 points of a
       5 ps run (doc/simulation.rst).
     - ``make convergence``; tests of the phase count in ``tests/test_measure.py``. Run at the
       bottom, middle and top of tt, ss and ff on the compact drawing (80 ps stands at tt and ss,
       20 ps at ff, where 30 and 40 ps shortened the segments by 2.4 to 2.9%). The landed first
       drawing keeps the steps of the earlier rule; only its top segment at tt was run (40 ps
       stands there).
   * - L8
     - ``make typ`` stopped at the first missed row, so the step bench never ran.
     - serious
     - Every make target runs all its benches and fails at the end, naming the runs that failed.
     - Checked with a stand-in for the sign-off command that fails chosen runs. A fresh clone's
       ``make typ`` was not run in this revision.
   * - L9
     - The calibration bus started every service conversion at 0.16 V, 1.2 V under the input.
     - serious
     - The bus starts where the previous conversion of the same input leaves it (the input less the
       select's turn-off step), and the floating nodes are found from the netlist and an operating
       point with nothing held, not from a list.
     - ``tests/test_bench.py`` with the made-up netlist in tests/cases; a run of two conversions
       in a row at tt (doc/failures/bus_start_state.rst). A floating gate at any level now counts
       as off, after the selected tap switch's gate was taken as driven at ss and the convert
       bench there failed ``function``; ``path_offset`` (a project row, 0.25 LSB) in CI.
   * - N1
     - A tolerance under one raw code cannot be judged on whole codes.
     - serious
     - As L7.
     - As L7.
   * - N2
     - Equal loads built from the clock shifter's input would cost more than the power limit.
     - serious
     - As L5. The resized stage was sized with two fine quantizer loads on every phase, 8 fF of
       wiring, the real attenuation and a 77 ns window.
     - ``ring.step_spread_pct``; ``power`` at tt in CI.
   * - N3
     - At ss, 125 C the ring's pull-downs set the top of the range, and a wider tail alone leaves
       ``vt`` near 0.2 V.
     - serious
     - Pull-downs and their enables twice as wide with the tail (doc/failures/ring_hot_top.rst).
       A tail three times as wide lowered the slope at the top. The fastest ring (ff, -40 C, top)
       ran at 1.11 GHz in the sizing runs. Not landed, as L2.
     - ``alignment_cold`` in CI; the convert bench at ss, 125 C is not run in this revision.
   * - N4
     - No feed inside the IP removes the drop across the reference source.
     - serious
     - The README states 0.25 Ohm as the largest reference source impedance, and the benches use
       it.
     - ``input_reference`` deck (with and without the source); ``convert.path_offset_lsb``.
