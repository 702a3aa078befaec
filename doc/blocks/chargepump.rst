Charge Pump
===========

1 Design
--------

The charge pump steers a source current and a sink current of 16 uA each
between the output vcp and an internal dump node. Both currents flow at all
times. Four transmission gates driven by up, upb, dn and dnb decide where each
current goes, and a unity-gain buffer holds the dump node at vcp, so the
cascode drains keep their voltage when a gate switches and little charge is
shared with the loop filter (Charge Pump Mismatch in Phase-Locked Loops,
section "Principles and Mechanisms"). The gates use low-Vt devices, because a
standard PMOS needs about 1 V of gate drive and a standard gate would be
nearly off near mid-rail at 1.71 V. Each half is 1 um wide, since wider gates
were found to inject more net charge per cycle.

The sink mirrors the 16 uA that the bias block sources into ibias. It is built
of 1 uA units (nfet_01v8, W 5 um, L 2 um): 16 in the diode, 14 in the base sink
and 32 behind the trim switches. Every branch is cascoded, and R1 in the ibias
path sets the cascode gates 0.19 V above the mirror gates. ibias is a bandgap
voltage across a res_high_po resistor, so this offset holds over corners.

The source is matched to the sink by a replica branch and an error amplifier,
after Fig. 1 of Lee et al., "Charge pump with perfect current matching
characteristics in phase-locked loops". The source is built of 4 uA units
(pfet_01v8, W 45 um, L 1.5 um). The replica is a half-scale copy of the output
branch whose node rep is compared with vcp. The amplifier has complementary
low-Vt input pairs, so that at least one pair works from 0.35 V to 1.35 V, and
it adds its output current to the 16 uA that the diode at pbias carries. The
loop settles where the replica source equals the replica sink with rep at vcp,
and the output source, twice the replica, then equals the output sink at any
vcp. C1 from rep to vcp sets the loop pole. It is tied to vcp so that rep
follows a step of vcp at once and the output current does not move with the
modulator's steps.

The replica node is not the dump node. With UP or DN held on alone, the dumped
current would land on the replica node and the loop would move the source
current to balance it, so a static measurement of either current would be
wrong by more than Icp. The dump node has its own buffer, whose 20 uA tails
can take the whole 16 uA of either current.

2 Ports
-------

The ports are listed in the table below, in the order of the subcircuit.

============ ========= ========================================================
Port         Direction Function
============ ========= ========================================================
up, upb      input     UP and its complement from the PFD, rail to rail
dn, dnb      input     DN and its complement from the PFD, rail to rail
trim5..trim0 input     Sink trim code, CMOS levels, trim5 is the MSB
en           input     High enables the pump, low stops it and leaves vcp floating
ibias        input     16 uA sourced by the bias block, about 0.78 V at typical
vcp          output    Pump output to the loop filter
vdd, vss     supply    vdd from 1.71 to 1.89 V
============ ========= ========================================================

3 Trim
------

The trim adds to the sink current, so a higher code sinks more. Code 32
selects 16 units, the nominal sink, and one step is 1/16 of a unit, 0.39 % of
Icp. Bits 5 and 4 are two units and one unit. Bits 3 to 0 are two, four,
eight and sixteen units in series, which conduct 1/2 to 1/16 of a unit from
the same device as the larger bits. The code sets the sink from -12.5 % at
code 0 to +12.1 % at code 63.

4 Enable
--------

With en low the mirror gates are pulled to their off rails, every current in
the cell stops and vcp floats. A small transmission gate holds rep at vcp
while en is low, so that the replica loop starts from balance when en rises.
The dump node is left floating, because holding it at vcp would pass the
leakage of the wide source and sink devices into vcp. The diode at pbias
carries 16 uA so that pbias falls quickly from vdd to its operating point, and
the pump settles within the 1 us that the sequencer allows after standby.

5 Measured figures
------------------

The figures come from the schematic (build/netlist/chargepump.spice, with wire
loads), with the bias block's schematic feeding ibias and kit buffers driving
every logic input. The pump bench (benches/pump.sp and benches/pump_post.py)
holds vcp with a source, finds the trim code at 0.85 V by a binary search, and
sweeps vcp with UP alone and DN alone. It was run as ``signoff sim
signoff/pll.toml pump --corner CORNER`` at each corner, with the 16 mismatch
samples of the pump_mismatch row. Icp is the bias block's current, which scales
with 1/R over corners. The results over the 16 samples are given in the table
below, as least to greatest.

==================================== ============== ============== ============== ====
Figure                               Typical        Slow           Fast           Unit
==================================== ============== ============== ============== ====
mismatch_max_pct, 0.4 to 1.3 V       0.021 to 0.363 0.158 to 0.386 0.019 to 0.374 %
Mismatch at 0.85 V after trim        0.012 to 0.354 0.002 to 0.379 0.010 to 0.366 %
Trim code found                      30 to 43       30 to 41       30 to 45
Icp at 0.85 V                        15.6 to 16.8   13.5 to 14.4   18.0 to 19.5   uA
Flatness, 0.35 V to vdd - 0.35 V     0.23 to 0.35   0.42 to 0.56   0.10 to 0.12   %
Trim step                            0.381 to 0.394 0.379 to 0.389 0.385 to 0.400 %
Sink at code 0 against code 32       -12.5 to -12.1 -12.3 to -12.0 -12.6 to -12.2 %
Sink at code 63 against code 32      11.6 to 12.4   11.6 to 12.3   11.7 to 12.7   %
Supply power, idle                   153 to 164     124 to 132     188 to 202     uW
Current at vcp with en low, largest  0.008          0.94           0.006          nA
==================================== ============== ============== ============== ====

Flatness is the largest change of either current from its value at 0.85 V,
in 50 mV steps from 0.35 V to the last step below vdd - 0.35 V. The supply
power is the pump's own, with both currents steered to the dump node.

The pulse bench (benches/pump_pulse.sp) drives two copies of the PFD, pump and
loop filter from kit buffers at 50 MHz, with reference and feedback aligned in
one and feedback 500 ps late in the other, at code 32 and without mismatch. It
integrates the pump current into each filter over ten reference cycles. The
enable bench (benches/pump_enable.sp) steps en with UP held on, once with the
bias block running and once with the bias block enabled at the same moment,
as on standby exit. A third copy with UP and DN off gives the charge that
reaches vcp on that exit. Both benches ran as ``signoff sim
signoff/pll.toml pump_pulse --corner CORNER`` and ``signoff sim
signoff/pll.toml pump_enable --corner CORNER`` on the schematic, and their
figures are given in the table below.

==================================== ======= ======= ======= ====
Figure                               Typical Slow    Fast    Unit
==================================== ======= ======= ======= ====
Icp from the 500 ps offset           16.08   14.15   17.86   uA
Net charge a cycle, inputs aligned   +0.082  -0.053  +0.280  fC
Feedback delay for zero net charge   -5.1    +3.7    -15.7   ps
UP width less DN width at the pump   -0.1    -0.4    -0.1    ps
vcp peak to peak over ten cycles     0.25    0.14    0.39    mV
vctrl peak to peak in one cycle      5.4     2.5     21      uV
Settling to 1 %, bias running        0.48    0.48    0.46    us
Settling to 1 %, standby exit        0.72    0.85    0.59    us
Charge into vcp on standby exit      -13.5   -9.4    -13.1   fC
Largest current at vcp on that exit  7.4     6.1     8.7     uA
==================================== ======= ======= ======= ====

The charge with aligned inputs is the pump's own, since the PFD's UP and DN
widths differ by less than 1 ps in these runs. It comes from the transmission
gates and from the few millivolts by which the dump node sits off vcp. The
delay for zero net charge is interpolated between the two copies, and the loop
would settle at that phase without calibration. The calibration compares the
mean UP and DN on-times and trims this charge out with the sink current. At
the fast corner and a mean on-time of 0.8 ns that takes a current offset of
about 2 %, which the trim range covers.

6 Crossings
-----------

The crossings that the ranges allow were run once each: slow process at -40 C
(``--corner slow --at temp=-40``) and fast process at 125 C and 1.71 V
(``--corner fast --at temp=125 --at vdd=1.71``). The pump bench ran four
mismatch samples at each (``--samples 4``), and the pulse and enable benches
ran once without mismatch. The results are given in the table below.

==================================== ============== ============== ====
Figure                               Slow, -40 C    Fast, 125 C,   Unit
                                                    1.71 V
==================================== ============== ============== ====
mismatch_max_pct, 0.4 to 1.3 V       0.067 to 0.288 0.168 to 0.353 %
Mismatch at 0.85 V after trim        0.042 to 0.268 0.104 to 0.352 %
Trim code found                      34 to 40       33 to 37
Icp at 0.85 V                        14.7 to 15.7   17.2 to 17.9   uA
Flatness, 0.35 V to vdd - 0.35 V     0.14 to 0.24   0.50 to 0.58   %
Trim step                            0.378 to 0.388 0.385 to 0.391 %
Supply power, idle                   130 to 140     157 to 166     uW
Current at vcp with en low, largest  0.005          0.95           nA
Net charge a cycle, inputs aligned   -0.029         +0.177         fC
Feedback delay for zero net charge   +2.0           -10.2          ps
Settling to 1 %, bias running        0.57           0.41           us
Settling to 1 %, standby exit        0.94           0.63           us
==================================== ============== ============== ====

The first design failed at the second crossing in two ways, by leakage from
the dump node into vcp with one current held on alone, and by leakage into
vcp with en low. Both are described in notes, with their fixes.
