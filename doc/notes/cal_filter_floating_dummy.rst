Calibration Filter Floating Dummy Gates
=======================================

1 Failure
---------

At fast hot the filter drew 46.1 uA from its supply during the decisions of
the calibration bench (filter_power_uw of ``signoff sim signoff/pll.toml cal
--corner fast --at temp=125 --at vdd=1.71``), against 4.3 uA over the first
microsecond of the same run. At typical it drew 12.9 uA. The filter has no
bias current, so little more than the switching current of its drivers was
expected.

2 Cause
-------

The inverter input of a dummy leg connects only to pass gates, so it floats
while they are off. That is always the case for gdu2, while zero is high for
gdu1 and while zero is low for gdd2. At typical the operating point puts gdu2
at 0.86 V and its inverter output at 1.12 V, and gdu2 stays there. A copy of
the cal_filter bench at typical with gdu2 tied to vss drew 2.6 uA in place of
12.8 uA with chop low. At fast hot, a copy of the calibration deck with probes
on the dummy gates showed gdu2 rising from 0.08 V to 1.0 V within 9 us and
gdd2 reaching 1.0 V, with the supply current growing as they rose. In silicon
the level of such a node is set by leakage and is not known.

3 Fix
-----

gdu2 never passes a pulse, so it is tied to vss. gdu1 and gdd2 each have an
NMOS of 0.42/0.15 to vss, gated by the line that turns their own pass gates
off (zd for gdu1, zdb for gdd2). A minimum device is enough because it only
holds a few femtofarads against leakage. The same NMOS, held off by soff, is
placed on ga, gb and gdd1, so every leg that passes a pulse carries the same
junction and the two averaging paths stay matched. No net was added.

The filter power over the decisions of the calibration bench (filter_power_uw
of ``signoff sim signoff/pll.toml cal --corner CORNER`` on the schematic, with
the crossings of doc/blocks/cal.rst section 4) is given in the table below.

==========  ===========  ==========
Corner      Before (uW)  After (uW)
==========  ===========  ==========
typical     23.2         4.83
slow        17.8         4.21
fast        39.0         5.53
slow cold   5.63         4.04
fast hot    78.8         7.24
==========  ===========  ==========

The filter now draws 2.7 uA at typical and 4.2 uA at fast hot. In the same
runs settle_us and comparator_power_uw did not change, signal_uv moved by less
than 2 % and load_shift_ps by less than 0.006 ps. Slow now resolves 0.1 ps in
place of 0.05 ps, because at 0.05 ps both signs read as a longer DN pulse in
both chop states, as they already did at slow cold. The cal_filter bench,
which reads only the filter's own error, does not show this shift. Its path
offset stays below one readout step at every corner, and its residual moved by
at most 0.012 ps (-0.00585 ps at slow cold, against -0.0175 ps). At slow the
DN minus UP width at the inputs for a 5 ps delta rose from 5.399 to 5.416 ps.
The cause of the shift at slow was not isolated.

The load on up and dn rose from 25.5 to 26.2 fF and is still equal within
0.02 fF on both inputs in every state. This was measured at typical with a
one-off deck, not kept among the benches, from the charge that a 1.8 V step
of 100 ps draws.
