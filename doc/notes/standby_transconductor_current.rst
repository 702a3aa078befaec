.. ---------------------------------------------------------------------------
.. standby_transconductor_current.rst : vco_vi's current in standby
.. ---------------------------------------------------------------------------

vco_vi's Current in Standby
===========================

1 Failure
---------

In the standby bench of the clean CI run of baf712e (schematic with the
extracted pump) the supply drew 445.27 uA from 60 to 98 us into standby, up
from 289 uA before the ring bias of E1, although every block is off there.

2 Cause
-------

en clamps vbn to vss and vbp to vdd, which stops the tails, but it left the
transconductor running. vctrl is held by the loop filter in standby, near
0.85 V, so the vctrl-side input devices M10 and M14 kept conducting through
their degeneration chains, and the replica devices M11 and M15 conducted at vr.
Their currents ran into the clamped vbn node through the 1:1 mirrors. A DC
operating point of vco_vi alone at typical and 27 C, with en low, vctrl at 0.85
V and ibias at zero, draws 354 uA.

3 Fix
-----

Switches at the supply ends of the four degeneration chains, M21 and M22 (NMOS,
40 um, on en) and M23 and M24 (PMOS, 80 um, on enb), open the transconductor in
standby. Each is about 0.1 % of its chain's 32 kOhm, and the vctrl and replica
branches have equal switches. The enb inverter (M1, M2) is four times wider to
drive their gates in about 1 ns. Measured (schematic):

- the same operating point draws nothing from the switched cell, and the DC
  sweep of both cells side by side moves the tail current by -0.002 % at
  0.85 V, +0.17 % at 0.4 V and -0.1 % at 1.3 V;
- ``python3 benches/tail_noise.py tt:27``: K' of the current 0.620 against
  0.623 per volt, the same relative noise to 0.1 dB;
- ``signoff sim signoff/pll.toml vco_quick`` at typical, slow and fast: the
  start from en is 15.7, 18.8 and 13.1 ns against 18.1, 17.3 and 13.2 ns
  (doc/blocks/vco.rst section 1.5);
- the standby bench of the clean CI run of e69e2c0: 75.6 uA in standby.

What draws the remaining 75.6 uA has not been traced; it stays listed in
signoff/pending (standby-current).
