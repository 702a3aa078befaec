Speed Sweep Overstated the Cell's Limit
=======================================

1 Failure
---------

The first version of the div23 speed deck ran the first two cells at ratio 5
and reported 2.7 GHz at typical. A chain of four cells at the same corner
already miscounted at 2.4 GHz whenever ratio1 was set. At ratio 18 the first
cell ended two output periods in one, counting 16 and 2 in place of 18.

2 Cause
-------

The limit is set by the second cell's modout falling after the first cell's out
rises. The first cell's modulus input stage must follow it before the next
rising edge of in, or the first cell takes modin once more. The slack of this
path depends on the ratio. At 2.2 GHz it was 95 ps at ratio 18 and 105 ps at
ratio 17, and ratio 17 still counted correctly at 2.4 GHz. Ratio 5 on two cells
was among the patterns with the most slack.

3 Fix
-----

The speed deck now runs two chains, at ratios 6 and 7, in both of which the
second cell divides by 3, and reports the lower of their limits. Two cells at
ratio 6 alone reached 2.44 GHz, and the deck now gives 2.375 GHz at typical, in
line with the chain of four cells.
