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
midpoints (0, 16 and 31) at every corner against a 5 ps reference. A setting that moves any code by
more than one raw code is not used. Bypass (``.options bypass=1``) and a 30 ps ceiling were tried as
well, because each saves CPU time.

Largest raw-code difference from the 5 ps run over midpoints 0, 16 and 31. The 5 ps codes were
294, 721 and 1102 at tt, 96, 464 and 834 at ss, and 573, 1016 and 1388 at ff. The runs were made by
``make convergence`` (``benches/convergence.py``) at tt, ss and ff with the 20 ps, bypass and 30 ps
candidates. The 10 and 14 ps points at ff, and the 20 ps points at tt, were converted by the same
runner with the same start state in separate runs, and at tt the bypass run of midpoint 16 did not
finish before the run was stopped.

=====================  =====  =====  =====
Setting                tt     ss     ff
=====================  =====  =====  =====
10 ps                  \-     \-     1
14 ps                  \-     \-     2
20 ps                  1      0      4
20 ps with bypass      2      2      5
30 ps with bypass      5      3      7
=====================  =====  =====  =====

We use 20 ps at tt and ss and 10 ps at ff.

The check was made on the schematic ring core. The converter's benches now simulate the drawn and
extracted core, which runs 2.3 to 2.8 times slower, and the check has not been run on it.

At ff, with the ring at about 1.1 GHz at the top midpoint (58 ps a phase step), 20 ps loses four raw
codes, a gain error of 0.3% that grows with frequency. Bypass moved codes by two or more at every
corner, so it is not used. The chosen steps are in ``bench.STEP_PS``. The alignment bench keeps
20 ps at every corner, because its figure is a 16-code counter slip and not the code itself.

Cost
----

A profile of the first 12 ns of a top-midpoint conversion at ff, run alone, took 1,533 Newton
iterations in 8.4 s (5.5 ms an iteration, 70% of it in device load). The same deck over 40 ns, with
twelve other simulations on the eight cores, took 13.3 ms an iteration. A whole conversion at 20 ps
is about 5,000 time points and 17,000 iterations, about 95 s alone. In the CI run named in the README,
with the drawn ring core, the conversions took 169 s of CPU at tt, 146 s at ss and 315 s at ff
(10 ps), against a budget of 60 s at tt. The budget is not met and stays on the pending list. The levers measured here are
exhausted (bypass and a coarser step move codes), so the next ones are fewer devices (the 33 tap
switches are 264 of the 1,064) and a shorter run.
