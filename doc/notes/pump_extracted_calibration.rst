Calibration Sign on the Extracted Pump
======================================

1 Failure
---------

In the clean CI run of dd3e93e every bench of signoff/pll.toml simulated the
extracted pump (build/layout/chargepump_units.spice) in place of its
schematic. The calibration_sign row failed at typical and fast. The loop
bench takes the on-time balance code from loop_settle's signed static error
and runs the calibration front end at 1, 2 and 4 codes either side of it. The
wrong decisions out of 16 of those runs, and the loop figures beside them, are
given in the table below.

==================================== ======= ======= ======= ====
Figure                               Typical Slow    Fast    Unit
==================================== ======= ======= ======= ====
Trim preset from the model           31      37      30
On-time difference in loop_settle    -12.1   +3.8    -18.7   ps
On-time balance code from it         37      32      42
Wrong at -4, -2, -1 codes            8/16/16 0/0/2   16/16/16
Wrong at +1, +2, +4 codes            0/0/0   2/0/0   0/0/0
calibration_sign                     0       1       0
lock_time                            2.42    2.76    2.14    us
static_phase_error                   9.96    10.17   19.02   ps
frequency_step_error                 12.9    24.3    1.4     %
==================================== ======= ======= ======= ====

On the schematic (clean CI run of d34ac02) the balance codes were 31, 28 and
30, and only the run one code from the balance gave more than one wrong
decision.

2 Cause
-------

At typical the front end's decisions turn near code 33, four codes below the
balance code that loop_settle's static error gives, and at fast below code
38, four or more below 42. So on the extracted pump either the front end
sees an on-time difference about 7 ps (four steps of 0.386 % at 457 ps) away
from the one that loop_settle measures at the detector's outputs, or the
conversion of that difference to codes no longer holds. The extraction adds 43.7 fF to pout and 26.7 fF to nout, against
the 75 fF and 90 fF of C3 and C4 that balance the switching charge of the two
sides, and 17.5, 14.0, 18.9 and 16.8 fF to up, upb, dn and dnb. Which of
these moves the balance has not been run apart yet.

3 Status
--------

signoff/pll.toml simulates the pump's schematic with its estimated wire loads
until the loop holds calibration_sign on the extracted pump, and the item
stands in signoff/pending (chargepump-loop). The next runs are the pulse
bench's net charge on the extracted pump with the inputs aligned, and the
same with C3 and C4 resized by the extracted difference of pout and nout.
