Calibration Filter Swap Point
=============================

1 Failure
---------

The filter bench at the typical corner with 8 mismatch samples gave a residual
of up to 25 ps after auto-zero and the mean over both chop states, for a
filter with an inverter chain on each input and the chop switches behind the
drivers. One sample had a first inverter 20 ps slower on one edge than its
twin. A single driver of 3/1.5 per input still left 6.7 ps.

2 Cause
-------

Auto-zero with zero high removes what differs between the two averaging paths,
and the chop mean removes what follows the swap. A stage in front of the swap
stays with its input in both chop states, so its width error reads as a real
difference of the on-times. Small devices in this kit spread a pulse width by
several picoseconds.

3 Fix
-----

The pass gates sit directly on up and dn, and each path has its own driver
behind them. Only the pass gates remain in front of the swap, and they add
little width error because they do not regenerate the pulse. In the latest
mismatch runs on the schematic (``signoff sim signoff/pll.toml cal_filter
--corner CORNER --samples 8``) the residual is at most 1.95 ps at typical
(1.12 ps standard deviation) and 2.44 ps at fast (1.54 ps). The first design
had its pass gates behind small input inverters, and there the gate that was
off coupled the other pulse into the path, which cut a 5 ps difference to
about 3 ps at the averages. With the gates on the inputs the averages differ
by 477 uV for 5 ps at typical, against 455 uV expected.
