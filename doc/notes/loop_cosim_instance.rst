Second Cosimulation Instance Stops ngspice
==========================================

1 Failure
---------

A deck with two d_cosim instances of Icarus Verilog in one ngspice process
stopped with an error that the VVP program had already run, or crashed while
loading the second instance.

2 Cause
-------

The Icarus Verilog shim of d_cosim keeps one simulation a process. A second
instance in the same ngspice process reuses the state of the first.

3 Fix
-----

Every logic block that runs inside one ngspice process goes into a single
cosimulated top (today the modulator alone, benches/cosim/mash_cosim.sv). Logic
added to the loop later joins that top in place of a second instance.
