Calibration Filter Input Load
=============================

1 Failure
---------

With zero high, up carried the pass gates and drivers of both averaging paths
(20 fF) and dn only two idle pass gates (3 fF), against 12 fF on each in the
compare states. In the calibration bench, with a sky130_fd_sc_hd__buf_4 in
place of the PFD's output inverter, UP minus DN at the inputs changed by
about 10 ps at typical and 30 ps at the slow corner and -40 C whenever zero
changed. The pump sees the same nets, so the loop would take a phase step of
that size twice in every comparison, a spur at the comparison rate.

2 Cause
-------

Each input carried one path in the compare states but two or none while
zero was high, and the PFD output slows with its load.

3 Fix
-----

Four dummy legs (a pass gate and a driver-sized inverter, with an idle pass
gate from the other input as a path gate has) keep exactly two legs on each
input in every state. Their gates come from line pairs built like the select
lines. Each input then carried 25.5 fF in every state (26.2 fF since the
dummy gate holds of doc/notes/cal_filter_floating_dummy.rst), and the change
of UP minus DN when zero rises is 0.02 ps at typical (load_shift_ps of
benches/cal.sp).
