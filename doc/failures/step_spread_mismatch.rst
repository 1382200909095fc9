Step spread grows with device mismatch at the cold corners
==========================================================

Seen
----
With the tail gate at 0.86 V, the ``mismatch`` deck spreads the 16 step times by 56 to 76% over ten
samples at ss, -40 C (mean 66%), against 54% in a run of the same deck without mismatch. At ff,
-40 C they give 52 to 69% (mean 61%), and at 125 C 41 to 54% at ss and 46 to 57% at ff, against
50% without mismatch at ff, 125 C. Every sample keeps the pattern of ``step_spread.rst``, in which
the steps from ph3 to ph5 and from ph15 to ph1, rising and falling, are the long ones. Mismatch
moves each step share with a standard deviation of 0.03 to 0.07 at ss cold and 0.01 to 0.04 at ss
hot.

Cause
-----
The systematic part is the counter load on ph1 and ph2 (``step_spread.rst``). The random part is
mismatch in the delay cells and in the loads on each phase, which the ring keeps at every period, so
it repeats in every segment like the systematic part and calibration cannot remove it. It is largest
at -40 C at both corners.

Fix
---
Not made yet. The counter fix of ``step_spread.rst`` removes the systematic part. The random part is
set by the delay cell's device areas and overdrive, and its effect on DNL is for the converter model
to judge from the step shares that the deck prints for each sample.
