Preset Switch
=============

1 Design
--------

The preset switch is a transmission gate between vref and vctrl. While en is
high it holds the loop filter's control node at the 0.85 V reference during
the band search, and while en is low it must leave vctrl alone. The gate
therefore has two duties that pull its size in opposite directions. It must
charge C1 (160 pF) from the bias block's reference, whose output impedance is
up to about 5 kOhm, within the 10 us that the sequencer allows, and its off
leakage must add no more than 2 ps of static phase error in lock.

Both devices are low-threshold (nfet_01v8_lvt W 4 um L 0.3 um, pfet_01v8_lvt
W 8 um L 0.35 um, two fingers each). The gate conducts near mid-rail, where a
standard-threshold pair is close to cut-off. At the slow process and -40 C a
standard pair of five times this width still reached 32 kOhm at 1.1 V, while
the LVT pair stays under 1.8 kOhm at every corner. The on resistance is then
small beside the 5 kOhm source, and settling is set by the source.

The leakage that reaches vctrl is the subthreshold current of both devices and
their junctions on vctrl. Its contribution to the static phase error is the
leakage times Tref/Icp (20 ns over 16 uA), so 1.6 nA gives 2 ps. The channel
lengths above minimum lower the drain-induced leakage, and the worst case
measured is about five times below this bound.

A minimum inverter makes enb from en. en only changes at the start and the end
of the band search, so its speed does not matter.

2 Ports
-------

The ports are listed in the table below, in the order of the subcircuit.

========  =========  ======================================================
Port      Direction  Function
========  =========  ======================================================
en        input      Active high. High connects vctrl to vref.
vref      input      0.85 V from the bias block
vctrl     inout      Loop filter control node (C1 160 pF)
vdd       supply     1.71 to 1.89 V
vss       supply     0 V
========  =========  ======================================================

3 Measured Figures
------------------

All figures in this section come from the schematic
(build/netlist/preset_switch.spice, with wire loads), simulated by ``signoff
sim signoff/pll.toml preset_switch --corner typical``, ``--corner slow`` and
``--corner fast``, and by the crossings ``--corner slow --at temp=-40``,
``--corner fast --at temp=125`` and ``--corner fast --at temp=125 --at
vdd=1.71``. The figures are defined as follows.

- ron_ohm is the largest chord resistance (vctrl - vref) / I with en high,
  vref at 0.85 V and vctrl swept from 0.4 to 1.3 V in 20 mV steps.
- settle_us is the time for vctrl to rise from 0.4 V to within 5 mV of
  0.85 V, with 160 pF on vctrl and 5 kOhm in series with an ideal 0.85 V
  source at vref.
- leak_na is the largest current into vctrl with en low, vref at 0.85 V and
  vctrl swept from 0.4 to 1.3 V in 10 mV steps.

The results at each corner are given in the table below.

=========================  =======  =========  =======
Corner                     ron_ohm  settle_us  leak_na
=========================  =======  =========  =======
typical                    892      4.10       0.001
slow (ss, 1.71 V, 125 C)   1276     4.40       0.051
fast (ff, 1.89 V, -40 C)   611      3.91       0.001
slow, -40 C                1722     4.44       0.001
fast, 125 C                714      4.04       0.050
fast, 125 C, 1.71 V        903      4.16       0.303
=========================  =======  =========  =======

The worst leakage, 0.30 nA at the fast process, 125 C and 1.71 V, gives
0.38 ps of static phase error. The bench capacitor is ideal, so C1's own
spread (up to 11 % high at the slow corner) lengthens settle_us by the same
fraction, to about 4.9 us.
