Loop Runs Started Off Their Phase by the Modulator's Own Phase
==============================================================

1 Failure
---------

With pll_logic cosimulated in the loop deck, lock_time_us at typical fell from
2.20 us to 1.70 us, although nothing in the loop had changed. Less the
modulator's phase, the first error of loop_settle was 874 ps in place of the
2 ns that the row asks for (bench output phase_step_size_ps). With the
modulator alone it had been 1440 ps in every earlier run of the bench.

2 Cause
-------

The bench placed the reference 2 ns ahead of the first fb edge, but the figures
take the phase error less the modulator's phase, counted from its mean over
the last 128 cycles. Over the first cycles after reset the modulator's ratio
runs below 14.4 on average, so the divider's edges come early by 557 ps with
the modulator alone, and by 1111 ps with pll_logic, whose modulator leaves
reset one fdiv period after the divider. The loop therefore started from a
smaller error than the row states. The runs meant to start in lock
(loop_step and the calibration runs) started the same amount off their
steady state, and the comparator was auto-zeroed while the loop still settled.

3 Fix
-----

The bench computes the modulator's phase ahead of each run from its sequence
(mash111_offsets in dhow/loop.py, the same arithmetic as rtl/mash111.sv) and
places the reference so that the first error, less that phase, is 2 ns in
loop_settle and the predicted static error in the runs that start in lock.
loop_check keeps its 0.5 ns at the PFD inputs, because its ten cycles give no
final mean.
