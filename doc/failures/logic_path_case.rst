Logic model not found from a folder with capitals
=================================================

Seen
----
In a clean clone under ``/tmp/ci.8fRP`` every conversion came back with raw_valid low and every
raw bit at zero, at every corner. The log said ``/tmp/ci.8frp/main/build/rtl/elkvco_cosim: Unable
to open input file``. Under ``/work/main`` the same decks had worked.

Cause
-----
ngspice lowers the case of a ``.model`` line, ``sim_args`` included, so an absolute path with
capitals names a folder that does not exist. The sequencer never ran, phis_req stayed high and the
ring stayed in reset.

Fix
---
Each conversion folder holds a link ``logic_model`` to ``build/rtl/elkvco_cosim``, and the model
names the link. A conversion whose raw_valid is low at the capture already fails its bench, which
is how the fault showed.
