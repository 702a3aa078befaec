Load Register Too Late at the Slow Corner and -40 C
===================================================

1 Failure
---------

At the crossing of slow process and -40 C (1.71 V) the divider testbench counted
12 of 105 periods wrong, all at the top frequency of 1.25 GHz. Every period at
that frequency whose ratio0 went from 0 to 1 was one input edge short, so the
first cell missed its swallow. The typical, slow and fast corners counted every
period correctly.

2 Cause
-------

The load register was clocked by the second cell's modout, which rises two
input periods before the output edge. The first cell reads ratio0 on the input
edge behind the output edge, so the ripple through two cells, the clock buffer,
the register and the first cell's swallow gate had to fit in two input periods.
At this crossing the register clock came only 0.87 ns before that input edge,
and a rising ratio0 reached the first cell too late.

3 Fix
-----

The register is clocked by the third cell's modout, which rises four input
periods before the output edge. Every bit of a period is still read after the
register has changed and before it changes again, and at 2 GHz and ratio 9 the
modulator still has about 2.5 ns to settle the bus.
