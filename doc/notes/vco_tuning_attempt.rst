Tuning Range Under Budget When Fast and Hot
===========================================

1 Failure
---------

The least tuning of a band over 0.4 to 1.3 V is 34.1 % at the fast corner,
125 C and 1.71 V, against the 40 % budget (``signoff sim signoff/pll.toml
vco --corner fast --at temp=125 --at vdd=1.71``, schematic, band table
deck of the previous revision).

2 Cause
-------

The transconductor adds its current to the fixed part as designed, but at
the top of the control range the ring's frequency follows its current less
closely, and this is strongest when hot and at low supply, so the upper half
of each tuning curve is compressed.

3 Attempt
---------

The NMOS half of the transconductor was given four resistor units in each
source in place of five (both the vctrl side and its replica) on a copy of
vco_vi, which raises that half's gain by about 25 %. The vco bench on that
copy at the fast corner, 125 C and 1.71 V gave a least tuning of 38.7 % and a
greatest of 40.9 %, with f_low 486.7 MHz, f_high 1287 MHz, overlap 47.0 % and
a step of 1.16 %. K' in the band nearest 720 MHz (band 44) rose from 0.441 to
0.483 per volt.

4 Status
--------

The change was not taken into the tree. The tuning is still under 40 %, and
the higher gain raises K' at every corner by about 10 %, which at the fast
corner and -40 C (0.525 per volt now) would leave the 0.45 per volt plus or
minus 20 % that the loop is designed for. The budget stays listed. Meeting
it needs a ring whose frequency follows its current more closely at the top
of the range, rather than a higher transconductor gain.
