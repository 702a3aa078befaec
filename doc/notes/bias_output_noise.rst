Bias Output Noise above the Jitter Budget
=========================================

1 Failure
---------

The first version fed every output mirror from vg directly. At the typical
corner the relative noise of ibias_vco was 0.19 ppm/rtHz from 100 kHz to
3 MHz, against about 0.12 ppm/rtHz that the jitter budget allows.

2 Cause
-------

At 1 MHz the branch b mirror device gave 33 % of the noise power, the
amplifier pair 23 %, R1 18 %, the PNPs 8 % and the ibias_vco mirror itself
only 6 %. The loop sets the core current by the current in branch b, so the
relative noise of that device is copied onto every output, together with the
amplifier's and R1's.

3 Fix
-----

The ibias_cp and ibias_vco mirror gates are fed through an RC filter
(1.4 MOhm of res_high_po and 9.8 pF of MIM) with a bypass for start-up. A first
filter with the resistor and the gate capacitance alone lowered the 1 MHz
figure to 0.083 ppm/rtHz but raised the 100 kHz figure to 0.58 ppm/rtHz from
the resistor's own noise, so the MIM capacitor was added. The white figure is
now 0.040 to 0.056 ppm/rtHz and 0.11 to 0.12 ppm/rtHz at 100 kHz.
