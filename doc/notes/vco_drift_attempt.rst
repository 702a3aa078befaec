Drift at the Slow Corner
========================

1 Failure
---------

At a fixed band and control voltage the slow corner runs up to 12.7 % faster
at 125 C than at 27 C (band 63 at 0.4 V), against the 10 % budget
(``signoff sim signoff/pll.toml vco --corner slow``, schematic, band table
deck of the previous revision). In the bands where the loop locks it is
5.4 % at most.

2 Cause
-------

The pull-ups of each inverter mix 16 um of standard-Vt PMOS, which speeds
up when hot, with 36 um of low-Vt PMOS, which slows down
(vco_temperature_drift.rst). At the slow corner the standard-Vt device has
little overdrive and its threshold dominates, so the mix leans to a
positive drift, most of all at the slow end of the range.

3 Attempt
---------

On a copy of vco_stage the mix was moved to 12 um of standard-Vt (three
fingers) and 42 um of low-Vt (seven fingers), and the vco bench was run on
that copy at the slow corner at -40, 27 and 125 C. The drift at the slow
corner fell to -5.5 to +5.4 % over all 192 points (-4.9 to +3.5 % at
0.85 V, -3.0 to -0.2 % in bands 0 to 16 where the loop locks), and the
frequency at 27 C rose by 1 to 1.6 %. The range held (f_low 229.5 to 256.0
MHz, f_high 918.5 to 943.6 MHz, overlap at least 40.5 %), but the largest
band step at -40 C read 2.32 % against 2.16 %.

4 Status
--------

The change was not taken into the tree. It moves every corner's drift to the
negative side, and the fast corner already reaches -10.4 %, so it needs the
fast and typical corners run at all three temperatures before it can be
judged. The step reading at -40 C also has to be confirmed. The budget stays
listed with the slow corner's figure of 12.7 %.
