Output Filter Bypass Too Slow, then Too Abrupt
==============================================

1 Failure
---------

With the output gate filter (1.4 MOhm and 9.8 pF) bypassed by a minimum
transmission gate, start-up at the slow corner and -40 C took 1.3 us or more, because
vgf followed vg through the bypass with a time constant of several hundred ns.
With a wider gate (NMOS W 4 um, PMOS W 8 um) switched by inverters, vgf settled
0.57 mV away from vg after the release at the fast corner and -40 C, which is
about 1 % of ibias_cp, and recovered only with the filter's time constant of
about 20 us.

2 Cause
-------

At the slow corner and -40 C, vg is only 0.83 V, so a standard-threshold NMOS
with body effect and a PMOS are both barely on. Charge from the turn-off is
shared by capacitance between vg and vgf, because both are high-impedance nodes,
and most of it lands on the 13 pF of vgf.

3 Fix
-----

The PMOS of the bypass is gated by the timer ramp itself (about 0.2 V/us), and
the NMOS, now nfet_01v8_lvt of W 2 um, by an inverter of long devices. The gate
turns off slowly, and the channel charge flows out while it still conducts. ibias_cp now stays within 0.16 % from 1 us after en at every
corner and temperature.
