Ring Speed Set by Its Devices, Not by Its Current
=================================================

1 Failure
---------

The first stage (inverters W 3/6 um at L 0.3/0.35 um, tails 12/24 um at
L 0.5 um, latch at 40 %) ran at 400 MHz at code 0 with 640 uA of tail
current, and raised its frequency only as the 0.22 to 0.4 power of the tail
current. Between the fast and the slow corner its frequency changed by a factor
of 1.9, more than the bank could cover with 2 % steps.

2 Cause
-------

The tails sat in triode for most of the cycle and acted as resistors in series
with weak inverters, so the delay followed the devices' drive over process and
temperature rather than the mirrored current. A ring whose frequency does not
follow its current also gives a K' that is not a resistor ratio.

3 Fix
-----

The inverters moved to minimum length with 20 um NMOS and 16 + 36 um PMOS, the
latch to 15 %, and the tails to 84/168 um at L 0.5 um with a 500 fF MIM
reservoir on each tail node. The frequency now follows the current closely
enough for K' of 0.42 to 0.53 per volt, and the slow and fast corners sit at
0.82 and 1.23 times the typical frequency at code 0. L 0.3 inverters were
tried and needed about 40 % more power for the same frequency.
