Counters at the full-speed ring
===============================

Seen
----
The ``readout_count`` deck at ff with the die at -40 C, run at 1.8 GHz (1.2 times the fastest ring
that the compact core is expected to reach), read count_a 97 and count_b 94 where 17 and 16 were
due (145 and 144 rises, wrapped at 128). That was the counter of the README's CI run, with the two
2 um clock shifters and the TSPC flops, each flop clocked from the previous flop's dynamic
inverting output. It also reported 2.23 V on the inverting output of the top flop.

Cause
-----
Each flop after the first was clocked from the first flop's dynamic output, which floats while
its clock is low and carries the next flop's whole clock load (four clocked gates). At 1.8 GHz
that node rose and fell back without a full swing on some edges, as design review L6 describes.

What was tried
--------------
- An inverter pair after the dynamic output, so that the next flop is clocked from a restored
  output (``carry``). The counts were then right at 1.8 GHz, but the dynamic node, now lightly
  loaded, rose to 2.30 V, further over the 1.95 V limit than before.
- A static master-slave toggle flop (``toggle_flop``), clocked through transmission gates, whose
  ``carry`` output clocks the next stage and feeds its own master. Every node is driven at all
  times. This was kept: the counts are right at 1.8 GHz and the largest excursion beyond a rail
  fell to 2.06 V (see ``counter_overshoot.rst``).

Fix
---
Both banks are built of ``toggle_flop``. The clear forces the slave to the count of zero and the
master to match, through two NAND gates, so a clear that falls while the clock is high or low
leaves the same state.

Status
------
The static toggle flops are not in the landed converter. With them and the sense stage a conversion
of the whole converter cost about half as much CPU again (135 to 168 s at tt in the ``power`` bench
against about 100 s without it), and a clean CI run was on course for about 125 minutes, past the
120 minutes after which a run does not land.

On the compact drawing of the ring core (not landed), the ``alignment`` bench at ff with the die at
-40 C gave two decode errors at the top of the range (ring period 1.21 ns), where the first
drawing's slower ring had given none. The landed TSPC flop therefore takes the smaller step of the two above: its
inverting output is now a second inverter after the one that drives the logic, and the dynamic
node carries only the flop's own gates. That is two MOSFETs a flop. In the ``readout_count`` deck
at ff, -40 C the counts are right at 0.2, 1.0 and 1.3 GHz (4 wrong before), and the largest
excursion beyond a rail is 2.237 V against 2.224 V before (doc/timing.rst).
