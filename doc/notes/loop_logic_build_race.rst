Logic Object Read Half Written
==============================

1 Failure
---------

In the clean CI run of a3ecdb7 the loop bench failed at fast. Its run
settle_start reported that the logic released the divider and the PFD 0 times,
and ngspice's log said "Program not runnable, 541 errors" for the cosimulated
logic.

2 Cause
-------

settle_start and check_start run side by side, and each compiled pll_logic with
iverilog into the same file when it found none there. One run loaded the file
while the other was still writing it.

3 Fix
-----

The object is built once, under a lock, into a temporary file that is renamed
into place when complete (commit 50370c6). On that commit the loop bench at
fast passed settle_start and check_start and printed lock_time_us 2.16 and
transistor_count_errors 0.
