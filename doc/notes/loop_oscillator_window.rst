Oscillator Window of the Upper Bands
====================================

1 Failure
---------

The loop bench failed at slow in its first turn of oscillator points. At band
60 and 0.85 V the measure of the 24th rising edge fell outside the transient.

2 Cause
-------

The window, 25 ns plus 26 periods at 450 MHz, assumed a ring above 450 MHz. At
slow and 125 C band 60 runs near 285 MHz, and its 8th edge came only at 44 ns.

3 Fix
-----

Bands 32 and above get 30 ns plus 26 periods at 200 MHz (commit a3ecdb7). The
slow corner then passed its presets in the clean CI run of that commit (band 7).
