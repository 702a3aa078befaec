Calibration Sign on the Extracted Pump
======================================

1 Failure
---------

In the clean CI run of dd3e93e every bench of signoff/pll.toml simulated the
extracted pump (build/layout/chargepump_units.spice) in place of its
schematic. The calibration_sign row failed at typical and fast. The loop
bench then took the on-time balance code from loop_settle's signed static
error and ran the calibration front end at 1, 2 and 4 codes either side of
it. The wrong decisions out of 16 of those runs, and the loop figures beside
them, are given in the table below.

==================================== ======= ======= ======= ====
Figure                               Typical Slow    Fast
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

2 Cause
-------

The front end was right and the bench's balance code was wrong. The mean
phase error of each calibration run, over its last 400 reference cycles, was
read from the raw files of the same CI run and of the clean CI run of 06ddb73
(schematic). It is given in picoseconds in the table below, against the code
offset from the balance code that the bench used.

========================== ====== ====== ====== ====== ====== ======
Run                        -4     -2     -1     +1     +2     +4
========================== ====== ====== ====== ====== ====== ======
Schematic, typical (31)    -12.5  -1.1   +4.5   +15.3  +20.9  +32.2
Schematic, slow (28)       -22.6  -10.6  -4.4   +7.0   +12.9  +23.2
Schematic, fast (30)       -21.8  -11.5  -6.3   +4.0   +7.8   +18.0
Extracted, typical (37)    +0.5   +11.0  +15.9  +26.1  +31.2  +40.7
Extracted, slow (32)       -15.8  -4.8   +0.8   +9.1   +14.4  +24.9
Extracted, fast (42)       +14.4  +23.0  +27.5  +36.3  +40.5  +49.3
========================== ====== ====== ====== ====== ====== ======

In every case the decisions turn near where the run's own phase error crosses zero,
so the front end balances the on-times it is given. Two things moved the
bench's estimate away from that crossing:

- One trim code moves the loop's phase error by 4.4 to 5.7 ps. The estimate
  took the sink's DC step from pump_balance (0.39 % a code) times the mean DN
  on-time (457 ps), which is 1.8 ps a code, so it went about 2.8 times too
  far from the code that loop_settle ran at. What makes a code act more
  strongly in the loop than its DC step has not been run apart yet. A charge
  shared at each turn-on that grows with the sink current would do it: the
  dump node's offset moves 0.066 fC a millivolt into vcp
  (pump_dump_buffer_offset.rst), and 0.8 mV a code would make up the
  difference.
- loop_settle's last 128 cycles are still on the lock transient's tail. At
  typical on the extracted pump, the means of its last two blocks of 50
  cycles are -10.5 and -4.4 ps.

On the schematic, loop_settle's static error lay within 7 ps of zero, so
both errors stayed within one or two codes. On the extracted pump it was 10 to
19 ps, and the estimate at typical and fast lay 4 and 7 codes above the
crossing.

3 Fix
-----

The loop bench now measures the balance in place of predicting it.
loop_settle's estimate only places the first three calibration runs, at 6
codes either side of it and at it. Each run's UP less DN on-time is measured
at the detector's outputs over its 16 decisions and the microsecond of
averaging before them. A straight line through the three runs gives the code
where the difference crosses zero (cal_balance_trim) and the on-time that a
code moves (cal_code_step_ps). The runs at 4 codes either side of that
crossing are then run, or reused where the first round already ran them, and
calibration_sign is judged on them as before: a majority of decisions reads
high at 4 codes below the crossing and low at 4 codes above it. The bench
fails when those two runs do not measure on-time differences of opposite
sign. Each run's decisions are also counted against the sign of its own
measured difference (cal_cN_wrong).

4 Status
--------

signoff/pll.toml simulates the extracted pump, and calibration_sign is met at
every corner on it (doc/blocks/chargepump.rst section 9, doc/pll.rst section
4.2).
