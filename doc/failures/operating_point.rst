Whole-converter operating point with the logic in the loop
==========================================================

Seen
----
The first conversion deck asked ngspice for an operating point with the sequencer running in
d_cosim. Gmin and source stepping failed, each transient operating point took about 40 s, and the
event loop repeated it: after 20 minutes one midpoint conversion had not started its transient.
With the three logic outputs replaced by sources at their reset levels, the operating point
converged by gmin stepping in about 5 s.

Cause
-----
With dac_bridge outputs driving the clock driver, gmin stepping fails, and the digital state that
the bridges present while the operating point is solved is not the sequencer's reset state, so the
ring is not held in reset and the analog solution keeps changing the logic's inputs.

Fix
---
Each conversion runs in two passes (``elkvco/bench.py``). The first solves the operating point with
sources at the logic's reset levels (phis_req, count_enable and count_clear high). The second starts
the transient from every node voltage of that solution with ``uic``; supplies and sources must be in
that list too, or their nodes start at zero and the first step fails.
