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

The pump's own charge a cycle is set by how closely the dump node follows vcp,
because the cascode drains pout and nout carry any offset between the two into
vcp at every steering edge. The buffer is therefore built as two
complementary transconductors whose outputs meet at the dump node, each with a
cascoded pair and a cascoded mirror. The pairs are standard-threshold devices
under low-threshold cascodes whose gates are on vcp, so both pair drains sit
one threshold difference above the tail at any vcp. The mirrors have
self-biased low-threshold cascodes, so both mirror drains also sit alike. The
dump node then stays within 0.6 mV of vcp from 0.4 to 1.2 V at every corner,
where the simple buffer was 9 mV off at 0.35 V. The standard-threshold pairs
narrow the range of each half. At typical and 0.85 V only the NMOS half
conducts (its tail at 0.18 V), and the PMOS half takes over below about 0.7 V.
The offset holds through the crossover, and the idle supply is about 35 uW
lower than with the low-threshold pairs.

The two transmission gates of a current are both off near the crossing of
their drives, so pout rises and nout falls at every edge and settles back
through the gate resistance. The time constant is longer than the reset pulse,
and the source and sink sides settle differently, which leaves a charge of
opposite sign at the slow and fast corners. MIM capacitors of 75 fF on pout
(C3) and 90 fF on nout (C4) balance the two sides. The design notes
pump_dump_buffer_offset.rst and pump_switching_charge.rst give the runs that
led to both measures.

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
mismatch_max_pct, 0.4 to 1.3 V       0.022 to 0.364 0.176 to 0.413 0.019 to 0.374 %
Mismatch at 0.85 V after trim        0.015 to 0.356 0.011 to 0.393 0.010 to 0.366 %
Trim code found                      30 to 43       30 to 41       30 to 45
Icp at 0.85 V                        15.6 to 16.8   13.5 to 14.4   18.0 to 19.5   uA
Flatness, 0.35 V to vdd - 0.35 V     0.23 to 0.35   0.42 to 0.56   0.10 to 0.12   %
Trim step                            0.381 to 0.394 0.379 to 0.389 0.385 to 0.400 %
Sink at code 0 against code 32       -12.5 to -12.1 -12.4 to -12.0 -12.6 to -12.2 %
Sink at code 63 against code 32      11.6 to 12.4   11.6 to 12.3   11.7 to 12.7   %
Supply power, idle                   118 to 124     100 to 106     143 to 150     uW
Current at vcp with en low, largest  0.008          0.99           0.006          nA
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
Icp from the 500 ps offset           15.88   13.55   17.91   uA
Net charge a cycle, inputs aligned   -0.030  -0.030  +0.024  fC
Feedback delay for zero net charge   +1.9    +2.2    -1.4    ps
UP width less DN width at the pump   -0.1    -0.4    -0.1    ps
vcp peak to peak over ten cycles     0.20    0.13    0.28    mV
vctrl peak to peak in one cycle      2.8     1.7     2.8     uV
Settling to 1 %, bias running        0.49    0.49    0.48    us
Settling to 1 %, standby exit        0.74    0.88    0.61    us
Charge into vcp on standby exit      -66.2   -51.1   -65.7   fC
Largest current at vcp on that exit  7.9     6.7     9.3     uA
==================================== ======= ======= ======= ====

The charge with aligned inputs is the pump's own, since the PFD's UP and DN
widths differ by less than 1 ps in these runs. The pulse bench steps at most
2 ps, because at 5 ps its net charge was up to 0.04 fC off. The delay for zero
net charge is interpolated between the two copies, and the loop would settle
at that phase without calibration. The charge on standby exit is five times
that of the previous buffer, from the larger buffer devices and C3 and C4
charging as the bias starts. It moves vctrl by about 0.4 mV, which the loop
removes within its settling.

6 Crossings
-----------

The crossings that the ranges allow were run once each: slow process at -40 C
(``--corner slow --at temp=-40``) and fast process at 125 C and 1.71 V
(``--corner fast --at temp=125 --at vdd=1.71``). The pump bench ran four
mismatch samples at each (``--samples 4``), and the pulse and enable benches
ran once without mismatch. These runs were made on the pump before the
cascoded dump buffer and the capacitors C3 and C4, and are still to be
repeated on the present schematic. The results are given in the table below.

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

7 Own charge and lock-state ripple
----------------------------------

In lock the loop balances charge, so Iup t_up - Idn t_dn + Q = 0, where Q is
the pump's own net charge a cycle. The calibration makes the mean UP and DN
on-times equal, and therefore ends with the sink offset from the source by
Q/t_on. The modulator gives mean on-times of 0.55 to 0.8 ns, and the plan
allows 1 % of Icp after calibration. The table below gives Q/t_on from the
pulse bench's net charge with aligned inputs, for the present schematic and
for the one before the cascoded dump buffer and C3 and C4 (same bench at 5 ps,
``signoff sim signoff/pll.toml pump_pulse --corner CORNER``).

==================================== ======= ======= ======= ====
Figure                               Typical Slow    Fast    Unit
==================================== ======= ======= ======= ====
Q/t_on at 0.55 ns, present           -0.34   -0.40   +0.24   % of Icp
Q/t_on at 0.8 ns, present            -0.24   -0.28   +0.17   % of Icp
Q/t_on at 0.55 ns, before            +0.93   -0.68   +2.85   % of Icp
Dump node less vcp, DC, 0.4 V        +0.34   +0.53   +0.21   mV
Dump node less vcp, DC, 0.85 V       -0.03   -0.08   -0.05   mV
Dump node less vcp, DC, 1.2 V        -0.13   -0.16   -0.14   mV
Dump node less vcp, DC, 1.3 V        -0.43   -0.89   -0.27   mV
==================================== ======= ======= ======= ====

The DC offsets come from a development sweep of the schematic with both
currents dumped, code 32 and the bias block feeding ibias. Each millivolt of
offset carries an estimated 0.23 fC a cycle into vcp (0.066 fC measured before
C3 and C4 were added, plus their 165 fF). By that estimate the pump's own
charge stays within 1 % of Icp at 0.55 ns from 0.5 to 1.2 V at every corner,
and reaches about 1.6 % at 0.4 V and 2.7 % at 1.3 V at the slow corner, the
ends of the control range.

The reference spur comes from benches/refspur.py, a transistor run of the
top level's analog core in lock: the bias block, PFD, pump, loop filter,
preset switch, calibration filter, the ring's transconductor vco_vi as the
load on vctrl, and the kit buffers and wire loads of spice/pll.spice (buf_8 on
ref, buf_2 and buf_1 monitors on fb, up and dn). An ideal reference drives
ref, and fb comes through a sky130_fd_sc_hd__buf_1 in place of the divider's
output flip-flop. The trim inputs are held at the code of least DC mismatch at
the control voltage (within one step of the code the calibration ends on,
since Q/t_on is below one step). A short run of the two drivers gives the fb
delay that aligns the edges at the detector's inputs. Two copies then run
three reference cycles to settle and ten to measure, one with aligned edges
and one with fb 60 ps earlier, each in its own deck side by side, and the
ripple of vctrl is interpolated to the phase of zero net charge. A residual of 0.5 fC a cycle already doubles the
ripple, so the phase matters more than the pump's own transient. The spur is
the first FM sideband, 20 log10(Kvco A / (2 f_ref)), with A the 50 MHz
amplitude of vctrl. The run also exports one period of the ripple on 200
points as spur_wave_v of the model's parameters.

The command was ``python3 benches/refspur.py --corner CORNER --vdd VDD --temp
TEMP --kvco KVCO`` on the schematic, with Kvco taken as K' times 800 MHz from
the vco bench's table in vco.rst (the highest gain of the range at that
temperature). Its figures are given in the table below.

==================================== ======= ======= ======= ====
Figure                               Typical Slow    Fast    Unit
==================================== ======= ======= ======= ====
Control voltage, trim code           0.85/32 0.85/32 0.85/32 V
fb lag at detector, equal sources    241     282     212     ps
fb lead there for zero net charge    49      87      23      ps
vctrl at 50 MHz, zero net charge     0.35    0.24    0.33    uV
vctrl peak to peak, zero net charge  1.14    1.02    1.36    uV
vctrl at 50 MHz, aligned inputs      17.0    16.6    14.8    uV
vcp at 50 MHz, zero net charge       1.21    1.04    1.06    uV
Kvco, K' times 800 MHz               382     333     420     MHz/V
reference_spur, zero net charge      -117.6  -121.9  -117.3  dBc
reference_spur, aligned inputs       -83.8   -85.2   -84.1   dBc
CPU time of the run                  208     183     193     s
==================================== ======= ======= ======= ====

The lead of fb for zero net charge belongs to the buf_1 that stands in for the
divider's output, whose slow edge sets the detector's flip-flop later than its
mid-supply crossing. It is not a figure of the loop's static phase error. Even
with the inputs aligned at mid-supply, which leaves about 1 fC a cycle, the
spur stays near -84 dBc. Every corner is far below the -35 dBc row, so C3 of
the loop filter keeps its value and the phase margin is unchanged.

8 Layout
--------

The pump is drawn by layout/chargepump.tcl, one Magic script that places the
kit's devices with the kit's generator and draws every wire. ``make layout``
writes build/layout/chargepump.mag, its subcells and the GDS that Magic
writes. The top cell holds five group cells and the four MIM capacitors. Each
group uses metal up to met2, and the top level routes between them on met3
(horizontal) and met4 (vertical). The placement is given in the table below,
with lower-left corners in the top cell's coordinates.

============ =============== ============== ===========================================
Cell         Position (um)   Size (um)      Content
============ =============== ============== ===========================================
cp_sink      0, 0            75.1 x 36.0    sink mirror, trim units, cascodes, trim switches
cp_switch    61.0, 46.0      15.2 x 9.8     steering gates and the replica hold switch
cp_src       0, 62.8         64.2 x 52.6    source mirror, cascodes, replica, R1, R2, enable
cp_buffer    80.5, 46.0      63.7 x 49.5    dump buffer
cp_amp       80.5, 97.5      51.0 x 22.9    replica error amplifier
C1           103.4, 3.6      30 x 30        rep to vcp
C2           77.5, 3.6       22 x 22        dump to vss
C3           65.5, 66.8      6.1 x 6.1      pout to vss
C4           51.6, 47.5      6.7 x 6.7      nout to vss
============ =============== ============== ===========================================

The sink's 71 units of W 5 um and L 2 um (the diode M2, the base sink M6, the
trim units and the replica sink M64) are one array of four rows of 18 with a
dummy at each end of every row. Rows 2 and 3 are the point reflection of rows
1 and 0, and the diode, the replica sink, the base sink and bit 5 each have
their centroid at the array's centre. Each series stack of bits 3 to 0 is
split into two mirrored halves. Bit 4 is a single unit and sits next to the
centre, half a pitch off it. A tap row across the middle of the array keeps
every device within the 15 um latch-up reach of a substrate tap. The cascodes
M1, M7 and M63 are placed in one row above the array, each over the branch it
cascodes, and the trim switches sit in their own guard ring in the corner.

The source row holds M46 (output), M48 (diode side) and M61 (replica) in
2-finger units in the order B A B R A B A R A B A R B A B, so the output and
diode centroids coincide and every replica unit lies beside an output unit.
The cascodes M47, M49 and M62 are placed over their own mirror units in the
same order. The enable devices are in two guard rings, a p-tap ring for the
NMOS and an n-tap ring for the PMOS. The steering gates are drawn with the UP
and DN pairs mirrored about the vcp axis, so both sides see the same wiring to
vcp and dump, each inside a guard ring. The amplifier's input pairs and the
buffer's pairs and mirrors are drawn ABBA (ABBAABBA in the buffer's PMOS half)
with dummies at the ends, each cascode over the device it cascodes. C1 and C2
lie under the buffer, away from every switch, and C3 and C4 beside the pout
and nout pads of the switch cell, clear of its gates.

Some devices are drawn with more, narrower fingers than the schematic gives,
at the same total width: M88 and M89 (4 of 2.5 um), M90 (8 of 6.25 um), M95
(16 of 12.5 um), M93, M94, M96, M97, M104 and M105 (8 of 2.5 um), and M78 and
M86 (4 of 5 um). LVS compares the total width, and the extracted netlist
carries the drawn junction areas.

The checks of signoff/chargepump.toml are given in the table below, from
``signoff run signoff/chargepump.toml``.

==================================== ================== =====================================
Check                                Result             Note
==================================== ================== =====================================
DRC, Magic full rules and KLayout    no violation       antenna and density rules not run
LVS, netgen on Magic's extraction    111 devices match  15 ports, shorted dummies dropped
Area (chargepump.area_um2)           20102 um2          159.0 x 126.4 um
Wiring capacitance (wiring_fF)       1973 fF            capacitance only, to every net
pout and nout wiring                 43.7 and 26.7      fF, most of pout's to psrc
==================================== ================== =====================================

The pump bench of signoff/chargepump.toml simulates the extracted pump through
build/layout/chargepump_units.spice, which ``make layout`` writes from Magic's flat extraction (``signoff extract``)
by layout/merge_units.py. The extraction holds 431 MOS devices, because every
mirror and pair is drawn as units and fingers with dummies. Units of one model,
width and length on the same gate, bulk and pair of source and drain nets are
written as one instance with ngspice's multiplier m and the kit's mismatch
normalisation mult, with their mean junction areas and perimeters, and the 55
dummies whose four terminals share one net are left out. The result has the
schematic's 111 devices and all 1973 fF of Magic's wiring capacitance, and
signoff matches it against the schematic before it is simulated. The
schematic of that match is build/netlist/chargepump_drawn.spice, the sheet's
netlist without its estimated wire loads (Cw1 to Cw68), which the extraction
replaces. signoff/pll.toml names the same extracted netlist, so every bench
of the synthesizer simulates the drawn pump (section 9). At typical
with no mismatch the pump bench of signoff/chargepump.toml gives the same
trim code, Icp and mismatch on both netlists (32, 16.008 uA, 0.0206 %), in a
third of the time. With 80 mismatch seeds, one instance of m=14 mult=14 drew a
current spread of 5.3e-7 A against 6.0e-7 A for 14 separate units, where
mult=1 gives 2.3e-6 A, so the merged instance draws the units' mismatch.

The row of the drawn pump is given in the table below, from the clean CI run
of dd3e93e (``signoff run signoff/chargepump.toml``, 16 mismatch samples at
each corner), beside the schematic's figure of the pump_mismatch row.

==================================== ================== ================== ====
Figure                               Extracted layout   Schematic          Unit
==================================== ================== ================== ====
pump_mismatch_drawn, worst of 48     0.623 (fast, 13)   0.413 (slow)       %
Range over the 48 samples            0.018 to 0.623     0.019 to 0.413     %
==================================== ================== ================== ====

9 In the Loop
-------------

signoff/pll.toml simulates the extracted pump in every bench of the
synthesizer. The loop bench's figures on it are given in the table below,
from ``signoff sim signoff/pll.toml loop --corner CORNER`` at each corner,
beside the schematic's figures with its estimated wire loads from the clean CI
run of 06ddb73.

==================================== ============= ============= ============= ====
Figure                               Typical       Slow          Fast          Unit
==================================== ============= ============= ============= ====
lock_time                            2.42 (2.56)   2.76 (2.94)   2.14 (2.22)   us
static_phase_error                   9.96 (3.05)   10.17 (7.08)  19.02 (0.44)  ps
power                                6.05 (6.02)   5.08 (5.07)   7.21 (7.19)   mW
phase_step_error                     6.24 (0.73)   4.54 (1.81)   4.16 (4.40)   %
frequency_step_error                 12.9 (10.5)   24.3 (23.4)   1.4 (3.8)     %
Measured on-time balance code        32.8 (31)     31.9 (28)     34.2 (30)
On-time a trim code moves            5.00          5.15          4.40          ps
calibration_sign                     1 (1)         1 (1)         1 (1)
==================================== ============= ============= ============= ====

The schematic's figure is in brackets. Its balance codes are the loop bench's
earlier estimate from loop_settle's static error, which lay within a code or
two of the front end's own balance there. At typical and fast the static error
grows because the trim preset comes from the model's calibration (code 31 at typical), which
takes each code's DC sink current, while the loop balances near code 33 at
typical and 34 at fast. The calibration front end's runs on the extracted pump
are described in doc/notes/pump_extracted_calibration.rst.

