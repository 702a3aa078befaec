Cosimulated Pattern Reported Time Reversal
==========================================

1 Failure
---------

The first runs of the divider testbench printed "Error: time reversal ... in
Icarus Shim VPI" five times in a run of 0.4 us, after a d_cosim message that
the XSPICE time was behind the cosimulation time. signoff voids a run that
prints an ngspice error. With the d_cosim delay raised from 1 ps to 30 ps the
error became rare, but it still came twice in the full run at the slow corner.

2 Cause
-------

The pattern module made the 0.2 ns and 1 ns bus delays with Verilog delays, so
Icarus Verilog produced outputs at times of its own, between input events. For
such an output d_cosim shortens the analog time step to end one third of its
delay parameter after it, and once in a while the simulator then accepted a
time point just before the time that Icarus Verilog had already reached, which
it cannot take back.

3 Fix
-----

The module now has no delays and changes its outputs only on the rising edge of
out. It drives two halves of the bus, the late half passes an XSPICE d_buffer of
0.8 ns, and d_xor gates join them. Each new ratio changes one half only, so the
bus still changes 0.2 ns or 1 ns after out rises, in turn.
