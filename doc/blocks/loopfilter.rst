Loop Filter
===========

1 Design
--------

The loop filter is a passive third-order network of res_high_po and
cap_mim_m3_1. C2 and the series pair R1 and C1 load the pump output vcp, and
R3 with C3 adds the third pole at vctrl. R1 and R3 are res_high_po_0p35, the
width that the bias block uses for the resistor that sets Icp, so that Icp
times R1 stays a ratio of like resistors over corners. Every capacitor is made
of repeated MIM units: C1 of 88 units of 30 x 30 um, C2 of three units and C3
of two. The C1 array carries a 32 fF wire load for its route. vctrl drives
only the oscillator's transconductor gate and the preset switch, which draw no
DC current.

2 Ports
-------

The ports are listed in the table below, in the order of the subcircuit.

====== ========= ==================================================
Port   Direction Function
====== ========= ==================================================
vcp    input     Pump output, the node of C2 and of R1 with C1
vctrl  output    Control voltage to the oscillator and preset switch
vss    supply    Ground, also the substrate terminal of R1 and R3
====== ========= ==================================================

3 Elements
----------

The elements are drawn as listed in the table below.

======= ========= =========================================
Element Nominal   Devices
======= ========= =========================================
R1      8.4 kOhm  res_high_po_0p35, L 7.47 um
C1      160 pF    88 x cap_mim_m3_1, 30 x 30 um
C2      4.6 pF    3 x cap_mim_m3_1, 27.54 x 27.54 um
R3      5 kOhm    res_high_po_0p35, L 4.06 um
C3      2 pF      2 x cap_mim_m3_1, 22.2 x 22.2 um
======= ========= =========================================

4 Measured figures
------------------

The loopfilter bench (benches/loopfilter.sp) finds each element from AC
admittances of the schematic at the corner. R3 comes from the current into a
held vctrl and C3 from the admittance at vctrl with vcp held, both at 1 MHz.
R1 and C2 come from the admittance at vcp at 100 MHz, where C1 is a short,
and C1 from the same admittance at 1 kHz once C2 and R3 are taken out. The
transimpedance from a current into vcp to vctrl at 0.48 MHz, the crossover, is
compared with the same network built of nominal elements. The bench was run as
``signoff sim signoff/pll.toml loopfilter --corner CORNER`` on the schematic,
and its figures are given in the table below.

=============================== ======= ======= ======= ====
Figure                          Typical Slow    Fast    Unit
=============================== ======= ======= ======= ====
R1                              8.396   9.765   7.222   kOhm
C1                              160.0   179.5   141.5   pF
C2                              4.601   5.165   4.067   pF
R3                              5.003   5.799   4.315   kOhm
C3                              1.998   2.247   1.763   pF
Transimpedance at 0.48 MHz      8.185   9.313   7.231   kOhm
Against the nominal 8.189 kOhm  -0.05   +13.7   -11.7   %
Phase at 0.48 MHz               -24.67  -24.74  -26.22  deg
=============================== ======= ======= ======= ====

The nominal network's phase at 0.48 MHz is -24.67 degrees. The transimpedance
moves with the resistors over corners, and the pump current moves the other
way with the bias resistor. The product of the pump bench's Icp (16 mismatch
samples a corner) and the R1 measured here is 0.131 to 0.141 V at typical,
0.132 to 0.141 V at slow and 0.130 to 0.141 V at fast, against the plan's
0.134 V. The highest samples are 5.2 % above it, just past the plan's 5 %
spread. Without mismatch the product is 0.133 to 0.135 V at the three corners
(with Icp from the enable bench), so the spread comes from mismatch in the
bias block and the pump's mirrors.

5 Crossings
-----------

The crossings were run once each with the same bench: slow process at -40 C
and fast process at 125 C and 1.71 V. Only the resistors move with
temperature. The results are given in the table below.

=============================== =========== ============== ====
Figure                          Slow, -40 C Fast, 125 C,   Unit
                                            1.71 V
=============================== =========== ============== ====
R1                              9.004       7.831          kOhm
C1                              179.5       141.5          pF
C2                              5.165       4.067          pF
R3                              5.374       4.655          kOhm
C3                              2.247       1.763          pF
Transimpedance at 0.48 MHz      8.644       7.773          kOhm
Against the nominal 8.189 kOhm  +5.6        -5.1           %
Phase at 0.48 MHz               -24.57      -25.58         deg
=============================== =========== ============== ====

6 Fault
-------

tests/faults/filter_r1_half.patch draws R1 at 3.72 um in place of 7.47 um,
as if the 4.2 kOhm unit had been placed. The fault of signoff/pll.toml applies
it to a copy, rebuilds the netlists and runs the model bench, whose phase
margin row must then fail. The figures are given in the table below. The
fault's come from the patch applied to a copy and run with ``signoff sim
signoff/pll.toml model --corner typical`` (schematic block runs), and the
clean ones from model/loop_linear.py on the committed typical parameter set,
tests/cases/model_typical.params.

==================  ==========  ==========  ==========
Figure              Clean       Fault       Limit
==================  ==========  ==========  ==========
Phase margin        63.6 deg    50.7 deg    55 deg min
Bandwidth           0.777 MHz   0.485 MHz   0.4 to 1.2
==================  ==========  ==========  ==========

The bandwidth row still passes, so the fault is aimed at the phase margin. In
the clean CI run of d34ac02 the fault gave a phase margin of 50.7, 52.9 and
47.9 deg at typical, slow and fast, and bandwidths of 0.485, 0.410 and
0.570 MHz.
