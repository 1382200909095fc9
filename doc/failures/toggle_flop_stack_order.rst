Toggle flop with its clock device at the rail
=============================================

Seen
----
A TSPC toggle flop with the clocked PMOS of its input stage moved to VDD (to keep the clock's kick
off the x node) miscounted: the ``readout_count`` deck at ff read 20 instead of 17 on count_a at 200 MHz, and a
small deck of the same counter showed bit 0 falling back 2 ns after its first rising clock.

Cause
-----
While the clock is high the stack node between the two PMOS floats at VDD. When the output fell,
the data PMOS turned on and shared that charge with x, which rose to about 0.6 V and turned the
evaluating NMOS on, so the precharged node discharged and the output rose again.

Fix
---
The data PMOS sits at VDD and the clocked PMOS next to x, as in the usual TSPC input stage. The
clock's kick on x is left as it is and counted in the terminal-voltage figure.
