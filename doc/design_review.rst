Design review
=============

The plan was reviewed against the specification before any design work, and again for two cases
found later. Each row gives the failing case, its severity, the fix, and the test or run that covers
it. Where a test does not exist yet, the row says so.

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
     - The hold capacitor's shift part steps from VREFN to VSS at hold (s about 0.21 V); light
       degeneration; ring devices widened to raise the knee.
     - ``ring_sweep`` block deck (doc/ring_core.rst), then ``convert.segment_min_codes`` at every
       corner. At ss the usable span is narrower than the input range, so the row is expected to
       stay open there.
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
       ``alignment``.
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
     - The README records 94.7 s a conversion at tt and 2079 s for the whole CI run on a clean
       clone; alignment and the midpoints at ss and ff run outside CI.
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
     - ``input_step`` block deck: boosted gate within 4.2% of VDD at ff. The same deck shows
       terminal pairs of 1.96 to 2.10 V on switching edges, above the 1.95 V bound; that stays open.
   * - D12
     - Only the break links carry a gate, so two of 16 steps are longer.
     - minor
     - Every inverter carries the same enable devices.
     - ``ring`` bench, ``ring.step_spread_pct``: 27 to 53% at tt and 29 to 43% at ff, so the steps
       are still unequal for another reason (rise against fall, or the twist). The DNL row needs
       the model.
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
   * - R1
     - The alignment check had no row, so a gate 4.2 steps late would pass every row while 2.5% of
       conversions are 16 codes off.
     - serious
     - A project row ``alignment`` (decode_errors at most 0 at every corner) on the sweep of the
       sampling instant at both ends of the range.
     - ``alignment`` bench; ``tests/test_measure.py`` (a 16-code slip in either direction).
   * - R2
     - INL taken from the rounded output passes errors up to 1.5 LSB.
     - serious
     - inl_max_lsb is the unrounded interpolation minus 8k + 4, from the table built from the tap
       conversions.
     - ``tests/test_measure.py::test_inl_is_unrounded`` (1.4 LSB reads as 1.4).
