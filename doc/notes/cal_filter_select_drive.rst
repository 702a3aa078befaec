Calibration Filter Select Lines
===============================

1 Failure
---------

With UP on both averaging paths (zero high) and no mismatch, the two paths of
the first filter differed by 0.9 ps. After the select gates were changed to a
NAND and an inverter, a filter whose switches sat behind the pulse drivers read
DN 0.24 ps longer than an equal UP in both chop states.

2 Cause
-------

The pulse edges couple into the gates of the pass switches, and how far a gate
line moves during an edge depends on what drives it. The first lines came from
NOR gates with one or two devices on, depending on chop. In the second version
every switch that passes UP had its NMOS on the second line of a pair and
every switch that passes DN on the first, and the first line also carried the
gate of the second inverter.

3 Fix
-----

Each pair of lines comes from a NAND2 and two inverters of equal drive, the
second line carries a dummy inverter to match the load of the first, and each
line has 35 fF to vss. The UP and DN paths now agree within 0.01 ps with no
mismatch.
