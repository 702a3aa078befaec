Output Stage Dipped on Every Clock Edge
=======================================

1 Failure
---------

In the second cut of div23 the output stage of the modulus flip-flop, which
holds the complement of modout, fell from 1.8 V to 0.85 V for about 15 ps on
every rising edge of in on which it should have stayed high. The dip crossed
half supply, and modout clocks the load register and feeds the cell before it.

2 Cause
-------

The output stage pulls down through the clock NMOS and an NMOS gated by the
precharged node of the stage before it. On a rising edge of in that should
leave the output high, the precharged node starts high and is discharged by
the stage before it, and both NMOS devices conduct until it has fallen. With
equal NMOS widths in the two stages the output lost about half of its charge in
that time.

3 Fix
-----

The precharge stage NMOS devices are 2.0 um wide and discharge quickly, and the
output stage NMOS devices are 0.6 um wide, with a 1.5 um PMOS to restore the
output. The dip now reaches 1.40 V at the slow corner and 1.44 V at the fast
corner, and out and modout move by 30 mV at most. The weaker pull-down is
paid for in speed, which is why the cell's clock to out delay is 200 ps at
typical.
