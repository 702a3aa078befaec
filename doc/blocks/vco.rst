Oscillator
==========

1 Design
--------

The oscillator is a ring of three differential delay cells (vco_stage), biased
by vco_vi and converted to a rail-to-rail clock by vco_buffer. spice/vco.spice
holds the three cells and the wire loads between them. Each cell drives outn
from inp and outp from inn, so it does not invert as a differential pair, and
the third cell returns to the first with p and n swapped, which gives the loop
its odd inversion. The frequency is set by the tail current over the node
capacitance. A 6-bit bank on every output sets the range, and the control
voltage only trims the frequency, by about 20 % each way.

1.1 Delay cell
~~~~~~~~~~~~~~

The two inverters of a cell share one PMOS tail (pfet_01v8_lvt, 168 um) on vbp
and one NMOS tail (nfet_01v8, 84 um) on vbn, both at L 0.5 um, 14 times the
diodes in vco_vi. A 500 fF MIM capacitor on each tail node acts as a
reservoir, so each edge draws on it rather than on the tail alone, and the
average tail current sets the frequency. A cross-coupled latch of about 15 % of the
inverter size holds the two sides complementary. The inverters are at minimum
length, because at L 0.3 um the ring needs about 40 % more power for 1 GHz,
while the tails, which carry the flicker noise into the frequency, are at
L 0.5 um. Each inverter has a 20 um nfet_01v8_lvt pull-down and two pull-ups in
parallel, 16 um of pfet_01v8 and 36 um of pfet_01v8_lvt. The standard-Vt
device speeds up when hot and the low-Vt device slows down, and at typical the
mix holds the drift at a fixed band and control voltage within 5 % at 0.85 V.

1.2 Band bank
~~~~~~~~~~~~~

Each output carries a binary bank of unit cells. A unit cell is a 1.5 x 1.5 um
cap_mim_m3_1 (5.4 fF at typical) from the output to a floating node, two
0.42 um nfet_01v8 fingers at L 0.15 um that short the node to vss, and 2 fF of
local route. Bit k holds 2^k unit cells. A high band bit switches its
capacitors in and lowers the frequency. While a switch is off, the floating
node's own capacitance is in series with the unit, and because every unit cell
is alike, every bit switches the same fraction of its capacitance and the bank
stays binary. The code-0 frequency is 2.2 times the code-63 frequency at
typical, and adjacent bands are at most 1.65 % apart there (2.17 % at the slow
corner, where the MIM unit is largest).

1.3 Bias and transconductor
~~~~~~~~~~~~~~~~~~~~~~~~~~~

vco_vi takes the 50 uA that the bias cell sources into its diode (nfet_01v8,
W 6 um, L 1.5 um) and returns a 1:1 PMOS copy into the vbn diode as the fixed
part of the ring current. A second copy of 26 uA into four units of the bias
cell's own resistor (res_high_po_0p35, L 7.2 um) makes vr, 0.85 V, which is a
bandgap voltage times a ratio of like resistors.

The transconductor has two halves that each compare vctrl with vr. The NMOS
half is a pair of wide nfet_01v8_lvt (W 20 um, L 1 um) with five resistor units
each in their sources. The vctrl side conducts from about 0.45 V upwards and
its current is returned into vbn by a PMOS mirror, and the replica at vr
subtracts its own current, which cancels the threshold and puts the zero at vr.
The PMOS half is the same with pfet_01v8_lvt in their own wells and six units
to vdd. It conducts up to about vdd - 0.5 V, covers the low end of the range
and, through its replica, removes vdd from the result. Between about 0.5 and
1.2 V both halves add, and each end of the range keeps one half. The added
current is a voltage over res_high_po and the fixed current is a bandgap
voltage over res_high_po, so the relative gain K' is a resistor ratio. The NMOS
half has one unit fewer than the PMOS half, which lifts the top of the range
where the ring's frequency follows its current less closely.

vbn drives the NMOS tails directly. A copy of the vbn current into a PMOS diode
makes vbp for the PMOS tails.

1.4 Output buffer
~~~~~~~~~~~~~~~~~

vco_buffer takes the outputs of the third cell. An inverter on each side feeds
a weak crossing latch, which pulls both edges to the crossing of the
differential signal, so the duty cycle no longer depends on the ring's
single-ended waveform. A second stage and a driver follow on the output side,
with the same stages as a dummy on the other side to keep the two sides loaded
alike. The driver carries about 40 fF: the first divider cell, the output
buffer and 10 fF of wire to each.

1.5 Enable and start-up
~~~~~~~~~~~~~~~~~~~~~~~

With en low, vco_vi pulls vbn to vss and vbp to vdd, so every tail is off and
the ring stops, with out at a static level. The ring has no stable state with
the tails on, so it restarts when en rises, once vbn and vbp have charged the
tail gates.
From the operating point with en high the ring sits at its balanced point until
the smallest disturbance starts it. In ngspice this is numerical noise, and the
ring reaches full swing within 5.2 ns (2 to 3.4 periods) at every corner.
After en falls, the floating ring nodes can drift across each other once
through leakage, so out may make one late edge (up to 12.6 ns after en at the
fast corner, 125 C and 1.71 V). The divider is held in reset in standby, so
this edge is not counted.

2 Ports
-------

The ports of the oscillator (spice/vco.spice) are listed in the table below, in
the order of the subcircuit.

===============  =========  ==================================================
Port             Direction  Function
===============  =========  ==================================================
vctrl            input      Control voltage, 0.4 to 1.3 V, gate load only
en               input      High runs the ring, low stops it
ibias            input      50 uA sourced by the bias cell into vco_vi
band5 .. band0   input      Band code, high adds capacitance
out              output     Rail-to-rail clock to the divider and outbuf
vdd              supply     1.71 to 1.89 V
vss              supply     0 V
===============  =========  ==================================================

The ports of the delay cell (vco_stage) are listed in the table below.

===============  =========  ==================================================
Port             Direction  Function
===============  =========  ==================================================
inp, inn         input      Differential input from the previous cell
outp, outn       output     Differential output, outn driven from inp
band5 .. band0   input      Band bits for the banks on outp and outn
vbp, vbn         input      Tail gate voltages from vco_vi
vdd, vss         supply
===============  =========  ==================================================

The ports of vco_vi are listed in the table below.

===============  =========  ==================================================
Port             Direction  Function
===============  =========  ==================================================
vctrl            input      Control voltage
en               input      Low pulls vbn to vss and vbp to vdd
ibias            input      Diode input for the 50 uA bias current
vbp              output     PMOS tail gate for the three cells
vbn              output     NMOS tail gate for the three cells
vdd, vss         supply
===============  =========  ==================================================

The ports of the output buffer (vco_buffer) are listed in the table below.

===============  =========  ==================================================
Port             Direction  Function
===============  =========  ==================================================
inp, inn         input      Outputs of the third delay cell
out              output     Clock, about 40 fF of load
vdd, vss         supply
===============  =========  ==================================================

3 Measured Figures
------------------

All figures in this section come from the schematic (the netlists of vco_stage,
vco_vi and vco_buffer with their wire loads, and spice/vco.spice), simulated by
``signoff sim signoff/pll.toml vco --corner typical``, ``--corner slow`` and
``--corner fast``, each at -40, 27 and 125 C, and by ``signoff sim
signoff/pll.toml vco --corner fast --at temp=125 --at vdd=1.71`` for the fast
and hot crossing. The slow corner runs at 1.71 V, so its -40 C row is the slow
and cold crossing. The oscillator is fed by the bias cell and loaded by the
first div23 cell (dividing by 2) and by outbuf into 200 fF, with 10 fF of wire
to each. The band bits and enables come through 1 kOhm, and vctrl through 5
kOhm with 2 pF to ground, the filter's R3 and C3. Every one of the 192 points
(64 codes at 0.4, 0.85 and 1.3 V) starts from the operating point, and three
periods of out are measured from 10 ns plus three periods into the run, with
trap at 50 steps a cycle.

The range, overlap and band step are given in the table below.

=====================  ======  =====  =====  ======  =======  =====  ==========
Corner                 f0      f63    f_low  f_high  Overlap  Step   Tuning
=====================  ======  =====  =====  ======  =======  =====  ==========
typical, -40 C         991.6   436.9  335.7  1175.2  48.2     1.65   39.8..43.6
typical, 27 C          989.4   451.1  348.2  1169.3  47.1     1.56   39.1..42.8
typical, 125 C         948.2   453.7  362.5  1115.0  42.8     1.44   36.4..39.7
slow, -40 C            795.7   291.9  225.9  920.5   42.5     2.17   36.2..40.5
slow, 27 C             817.5   309.3  240.2  947.9   42.3     2.12   36.0..40.5
slow, 125 C            809.2   323.3  256.2  936.1   40.4     1.91   34.7..38.7
fast, -40 C            1218.9  641.8  491.8  1468.0  51.8     1.23   42.0..45.5
fast, 27 C             1191.6  645.6  502.3  1420.3  48.7     1.16   39.9..43.1
fast, 125 C            1114.6  633.1  514.0  1319.9  42.6     1.11   36.2..38.4
fast, 125 C, 1.71 V    1086.6  617.3  503.2  1265.3  40.0     1.15   34.1..36.3
=====================  ======  =====  =====  ======  =======  =====  ==========

Frequencies are in MHz. f0 and f63 are codes 0 and 63 at 0.85 V. f_low is the
least frequency at 0.4 V and f_high the greatest at 1.3 V over all bands.
Overlap is the least overlap of adjacent bands and Step the largest step at
0.85 V, both in percent (f_low_mhz, f_high_mhz, overlap_min_pct and
step_max_pct of the post script). Tuning is (f(1.3 V) - f(0.4 V)) / f(0.85 V)
in percent, least and greatest over the bands, read from the bench's table.

The tuning curves at typical and 27 C are shown in the figure below.

.. figure:: ../plots/vco_tuning.png

   Frequency against vctrl for every eighth band, from the vco_table.dat of
   ``signoff sim signoff/pll.toml vco --corner typical`` at 27 C (schematic),
   drawn by doc/plots/vco_tuning.py. The dashed lines mark 640 and 800 MHz.

The gain, power and duty cycle are given in the table below.

=====================  ====  =====  =====  ==========
Corner                 Band  K'     Power  Duty
=====================  ====  =====  =====  ==========
typical, -40 C         21    0.503  4.13   49.3..50.3
typical, 27 C          22    0.477  4.20   49.2..50.6
typical, 125 C         21    0.459  4.18   48.9..51.6
slow, -40 C            5     0.462  3.34   49.6..51.1
slow, 27 C             7     0.450  3.44   50.0..51.4
slow, 125 C            7     0.416  3.46   50.2..52.2
fast, -40 C            50    0.525  5.09   47.6..49.5
fast, 27 C             50    0.497  5.15   47.6..49.8
fast, 125 C            47    0.464  5.14   47.1..50.6
fast, 125 C, 1.71 V    44    0.441  4.41   48.6..51.2
=====================  ====  =====  =====  ==========

Band is the band nearest 720 MHz at 0.85 V. K' is (f(0.9 V) - f(0.8 V)) /
(0.1 V x f(0.85 V)) in that band, per volt (kprime_per_v). Power is the
oscillator's own supply (ring, vco_vi and vco_buffer) in that band at 0.85 V,
in mW (power_mw). Duty is the least and greatest duty cycle of out in percent
over all 192 points.

The drift at a fixed band and control voltage from -40 to 125 C, relative to
27 C, is read from the three tables of each corner and given in the table
below.

=========  =============  ==============  =================
Corner     Bands at 0.85  All 192 points  Bands in use
=========  =============  ==============  =================
typical    -4.4..+3.8     -5.2..+7.7      -2.2..+1.4 (12..37)
slow       +1.7..+10.1    +1.6..+12.7     +1.7..+5.4 (0..16)
fast       -8.8..-1.4     -10.4..+4.4     -4.4..-1.4 (34..63)
=========  =============  ==============  =================

Drift is in percent. Bands in use are those whose frequency at 0.85 V and
27 C lies between 600 and 840 MHz, where the loop locks. The drift beyond
10 % is at the ends of the range only (band 63 at 0.4 V slow, band 0 at 1.3 V
fast).

The start-up and enable figures come from ``signoff sim signoff/pll.toml
vco_quick --corner CORNER`` at the same corners and temperatures. This bench
has the same loads and runs band 22 at 0.85 V. Its band bits and en are driven
through sky130_fd_sc_hd__buf_1. The figures are given in the table below.

=====================  ========  ======  =====  ========  ====  =======
Corner                 Start op  Freq    Duty   Start en  Stop  Restart
=====================  ========  ======  =====  ========  ====  =======
typical, -40 C         3.4       714.0   50.2   15.4      0.4   10.8
typical, 27 C          4.1       724.0   50.3   14.3      0.5   13.8
typical, 125 C         3.9       709.0   50.4   14.7      6.8   13.1
slow, -40 C            5.1       523.1   50.6   13.3      0.8   24.5
slow, 27 C             5.1       547.3   51.1   15.9      0.9   12.7
slow, 125 C            4.9       557.4   51.4   16.3      0.5   11.0
fast, -40 C            3.6       949.9   48.9   14.1      6.0   16.0
fast, 27 C             2.9       939.4   49.0   12.6      0.3   7.9
fast, 125 C            2.4       894.8   49.0   13.0      2.0   10.1
fast, 125 C, 1.71 V    3.4       872.5   50.1   12.6      12.6  8.6
=====================  ========  ======  =====  ========  ====  =======

Times are in ns, Freq in MHz and Duty in percent. Start op runs from the
operating point with en high to the first rising edge at out (start_op_ns).
Start en and Restart run from each rising edge of en to the first rising edge
at out, the first from the operating point with en low and the second after
40 ns with en low. Stop runs from the falling edge of en to the last edge at
out. Where it exceeds a period, the stopped ring nodes drifted across each
other once through leakage, which gives one late edge and no oscillation.

4 Limits and Open Points
------------------------

All three rows of the specification that this bench holds (range_low,
range_high and band_overlap) are met at every corner and temperature on the
schematic. The following design targets are not met everywhere.

- The band step reaches 2.12 to 2.17 % at the slow corner, against 2 %. The MIM
  unit is 27 % larger at the cap-high corner, while the fixed node capacitance
  grows less.
- The least tuning of a band over 0.4 to 1.3 V is 34.1 to 36.4 % at 125 C and
  36.0 to 36.2 % at the slow corner's other temperatures, against 40 %,
  because the ring's frequency follows its current less closely at the top of
  the range. The drift in the bands in use is under 5.4 %, which
  moves vctrl by less than 0.13 V at K' 0.42.
- K' in the band nearest 720 MHz is 0.416 to 0.525 per volt, 8 % below to 17 %
  above the 0.45 of the loop design.

An extracted ring is expected to run at 0.45 to 0.8 of these schematic
frequencies, so the range and gain must be measured again once the cells are
drawn. Phase noise, mismatch and the standby current were not simulated.
One run of the vco deck took 8.9 to 11.1 minutes of CPU, and a corner (three
temperatures in parallel) 12 to 22 minutes of wall time, on a machine shared
with other simulations. The single fast and hot run took 9.2 minutes.
