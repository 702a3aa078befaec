res_xhigh_po in Mismatch Samples
================================

1 Failure
---------

The filter bench with 8 mismatch samples stopped in one sample on
"out of range for ^" in the body resistor of a res_xhigh_po_0p35 unit, and
two more samples returned path averages thousands of picoseconds apart. The
averaging resistors were then 4 units of res_xhigh_po_0p35 (L 3.4 um).

2 Cause
-------

The kit's res_xhigh_po model has a voltage coefficient that turns its
resistance negative far outside the normal range, and the operating point
search of some samples passed through that region.

3 Fix
-----

The averaging resistors, and the divider that sets vrst in the comparator, are
res_high_po_0p35, whose model is linear. Every sample now runs.
