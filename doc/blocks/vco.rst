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

The two inverters of a cell share one PMOS tail (pfet_01v8_lvt, 270 um) on vbp
and one NMOS tail (nfet_01v8, 240 um) on vbn, both at L 1 um, so that their
gate area keeps their flicker noise low (doc/notes/ring_current_flicker.rst). A
500 fF MIM capacitor on each tail node acts as a reservoir, so each edge draws
on it rather than on the tail alone, and the average tail current sets the
frequency. A cross-coupled latch of about 15 % of the inverter size holds the
two sides complementary. The inverters are at minimum length, because at L 0.3
um the ring needs about 40 % more power for 1 GHz, while the tails, which carry
the flicker noise into the frequency, are at L 1 um. Each inverter has a 20 um
nfet_01v8_lvt pull-down and two pull-ups in parallel, 16 um of pfet_01v8 and 36
um of pfet_01v8_lvt. The standard-Vt device speeds up when hot and the low-Vt
device slows down, and at typical the mix holds the drift at a fixed band and
control voltage within 7.1 % at 0.85 V (section 3.3).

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
W 24 um, L 6 um), copies it 1:8 at the same length, and returns the 400 uA
through a PMOS diode and copy (pfet_01v8_lvt, W 128 um, L 2 um) into the vbn
diode as the fixed part of the ring current. A third copy of 105 uA into four
resistor units of a quarter of the bias cell's unit (res_high_po_1p41,
L 7.55 um) makes vr, 0.85 V, which is a bandgap voltage times a ratio of like
resistors. Every device of this path is long and large, because its relative
current noise reaches the ring's frequency unchanged: the ring bias of 70c44d1,
with 1:1 copies into diodes 1/42 of the tails, gave 111 ps of jitter from this
path alone.

The transconductor has two halves that each compare vctrl with vr. The NMOS
half is a pair of wide nfet_01v8_lvt (W 160 um, L 1 um) with six resistor
units of 1/8 of the bias cell's unit (res_high_po_2p85, L 7.65 um) each in
their sources. The vctrl side conducts from about 0.45 V upwards and
its current is returned into vbn by a PMOS mirror, and the replica at vr
subtracts its own current, which cancels the threshold and puts the zero at vr.
The PMOS half is the same with pfet_01v8_lvt in their own wells and six units
to vdd. It conducts up to about vdd - 0.5 V, covers the low end of the range
and, through its replica, removes vdd from the result. Between about 0.5 and
1.2 V both halves add, and each end of the range keeps one half. The added
current is a voltage over res_high_po and the fixed current is a bandgap
voltage over res_high_po, so the relative gain K' is a resistor ratio. Both
halves have six units, which sets K' so that the loop's bandwidth stays within
0.5 to 1.05 MHz at every corner (doc/jitter.rst section 4).

vbn's diode (nfet_01v8, W 192 um, L 2 um) drives the NMOS tails directly. A
copy of the vbn current into a PMOS diode (pfet_01v8_lvt, W 384 um, L 2 um)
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
the ring stops, with out at a static level. Switches at the supply ends of the
transconductor's four degeneration chains (M21 to M24) open at the same time,
so the transconductor draws nothing while vctrl is held in standby. Without
them the cell drew 354 uA at 0.85 V with en low (DC operating point of
vco_vi alone at typical and 27 C, ibias at zero). Each switch is about 0.1 % of
its chain's 32 kOhm, and the replica branches have the same switches, so the
tail current moves by -0.002 % at 0.85 V, +0.17 % at 0.4 V and -0.1 % at 1.3 V
(the same DC sweep of both cells side by side, each into one NMOS and one PMOS
tail at 0.9 V). In ``signoff sim signoff/pll.toml vco_quick --corner
typical`` (schematic) the start from en is 15.7 ns with the switches against
18.1 ns without, the restart 13.5 against 10.9 ns, and out's last edge after en
falls comes 8.9 against 0.9 ns later, the one late edge described below.
With ``--corner slow`` (125 C) the start from en is 18.8 ns against the 17.3
ns of section 3.4 and the restart 12.8 against 12.7 ns; with ``--corner fast``
(-40 C) 13.1 against 13.2 ns and 10.2 against 9.8 ns. The switches' gates on
en and enb are why M1 and M2 are four times their former width. ``python3 benches/tail_noise.py tt:27`` with the switches
gives tails of 2055 and 2004 uA, K' of the current 0.620 against 0.623 per
volt, and the same relative noise to 0.1 dB as without them
(doc/notes/ring_current_flicker.rst section 5). The ring has no stable state with
the tails on, so it restarts when en rises, once vbn and vbp have charged the
tail gates, which takes 12.9 to 23.1 ns at the slow and fast corners (section
3.4).
From the operating point with en high the ring sits at its balanced point until
the smallest disturbance starts it. In ngspice this is numerical noise, and the
ring reaches full swing within 5.2 ns (2 to 3.4 periods) at every corner.
After en falls, the floating ring nodes can drift across each other once
through leakage, so out may make one late edge (up to 12.6 ns after en at the
fast corner, 125 C and 1.71 V). The divider is held in reset in standby, so
this edge is not counted.

1.6 Floorplan and wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until the cells are drawn, every net carries an estimated wire load of 1 fF
for each 10 um of route, at least 2 fF inside a cell and 10 fF between
blocks. The estimate rests on the floorplan below, which no layout has
checked yet.

Each vco_stage is a column 24 um wide. Its outp bank sits above the core and
its outn bank below it, each an 8 x 8 array of unit sites at a 3 um pitch (63
units and one dummy, 24 x 24 um), with the switch fingers under the MIM
units. The core (inverters and latch, about 24 x 14 um) is between the banks,
and the two 500 fF reservoirs lie over the tail devices in a strip of about
24 x 34 um at the bottom of the column. The three columns are placed side by
side at a 26 um pitch, with vco_vi at one end of the row and vco_buffer at
the other, so the ring is about 80 x 110 um without the bias and buffer.

The routes and loads of the ring are listed in the table below.

===========================  =============  ========  ==================
Net                          Route (um)     Estimate  In the schematic
===========================  =============  ========  ==================
Bank spine and core feed     36             3.6 fF    in the nets below
Stage to stage (two nets)    26 + 36        6 fF      4 fF
Return and buffer tap        52 + 36 + 20   11 fF     8 fF
Bias lines vbp, vbn          80 + 20        10 fF     10 fF
Bank bit node, per unit      in the cell    2 fF      2 fF
Band bits, per bit           160            16 fF     none
===========================  =============  ========  ==================

The m4 straps over each row of a bank lie above the unit's own capacitor
and are counted in its 2 fF of local route. The stage-to-stage and return
loads of spice/vco.spice (4 and 8 fF) therefore sit about 30 % under this
floorplan, and a run with both doubled brackets it. The band bits are static
while the ring runs, so their load matters only to the buffers that drive
them.

``make vco-wire`` runs the vco bench at the slow corner and -40 C, the
coldest and slowest point and so the lowest top of the range, with the six
ring loads doubled (8 and 16 fF) and everything else as in the bench. At
revision e72e246 it gives f_low 242.5 MHz, f_high 950.1 MHz, overlap 42.4 %,
step 2.05 % and band 7 nearest 720 MHz, against 245.6, 972.5, 42.2, 2.10 and
band 8 with the loads as drawn (``signoff sim signoff/pll.toml vco --corner
slow`` at e72e246, section 3.3). Doubling the ring's wire therefore costs
about 2.3 % of the top, and the range rows still hold. On the ring bias of
70c44d1 the same run gave f_high 899.1 MHz against 921.3 MHz.

The wire estimate is not what threatens the top. A drawn ring runs at 0.45
to 0.8 of its schematic through parasitics that the schematic lacks, and at
0.8 the top at slow and -40 C would fall to about 760 MHz. Before the ring
is drawn it needs about 5 % more top at this point, 1000 MHz with the
doubled loads, so that a drawn ring at 0.8 still reaches 800 MHz. The
frequency follows the tail current closely, so this is about 5 % more ring
current (about 0.3 mW at slow) or as much less fixed node capacitance. The
bottom of the range has room for it, because the highest f_low of any corner
(550.5 MHz, fast at 125 C) would rise to about 580 MHz, still under 640 MHz.
A drawn ring nearer 0.45 of its schematic cannot be recovered this way, so
the cells must be drawn so that their parasitics cost the top no more than
the 20 % that this margin covers.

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

The vco bench (benches/vco.sp with benches/vco_post.py) feeds the oscillator
from the bias cell and loads it with the first div23 cell (dividing by 2)
and with outbuf into 200 fF, with 10 fF of wire to each. The band bits and
enables come through 1 kOhm, and vctrl through 5 kOhm with 2 pF to ground,
the filter's R3 and C3. All figures in this section come from the schematic
(the netlists of vco_stage, vco_vi and vco_buffer with their wire loads, and
spice/vco.spice).

Sections 3.1 and 3.2 were run on the ring bias of revision 70c44d1, before
vco_vi was redrawn (1:1 copies into small diodes, four degeneration units).
Sections 3.3 and 3.4 hold the figures of the present circuit, revision
e72e246.

3.1 Band table bench
~~~~~~~~~~~~~~~~~~~~

Each control voltage (0.85, 0.4 and 1.3 V, in that order) is one transient
from the operating point, in which the band bits step through codes 0 to 63
as piecewise-linear sources. Code 0 gets 40 ns to settle and every later code
2.5 ns, and two periods of out are then read. A short pilot run at codes 63
and 0 sizes the windows of the first sweep, and each sweep sizes the next.
The step is fixed for a sweep at 50 steps a cycle of its fastest code (trap),
and the post script fails the run if any point falls under 50 steps a cycle
or reads past its window. K' comes from two further runs at 0.8 and 0.9 V in
the band nearest 720 MHz, each read over eight periods from 80 ns, and the
power from the supply current of the 0.85 V sweep in that band.

Against a slow sweep at typical and 0.85 V, with 30 ns of settling and eight
periods a code, every frequency is within 0.11 % (0.05 % low on average) and
every band step within 0.08 points. The deck of the previous revision, which
started each of the 192 points from the operating point and read three
periods from 10 ns plus three periods, was within 0.25 % and 0.20 points.
At 0.4 V it read up to 0.56 % high for codes 1 to 8 at typical, where a single
run of code 4 settled for 130 ns gives 733.19 MHz against 733.25 MHz from the
current deck and 737.37 MHz from the previous one. At the slow corner and
-40 C its step from code 0 to 1 was 1.81 %, against 2.16 % from the current
deck and 2.17 % from single runs settled for 130 ns.

The two decks are compared in the table below (``signoff sim
signoff/pll.toml vco --corner typical --at temp=27`` and ``--corner slow --at
temp=-40``, one run at a time on the 8-core machine shared with other
simulations, the previous deck from revision d2bbee0). The slow runs were
made before the 1.3 V sweep was given its 5 % margin of step, which at
typical moved f_high by 0.01 % and the least overlap by 0.02 points.

=======================  ===========  ===========  ===========  ===========
Figure                   Typical,     Typical,     Slow, -40 C  Slow, -40 C
                         previous     current      previous     current
=======================  ===========  ===========  ===========  ===========
f_low_mhz                348.20       348.58       225.87       226.56
f_high_mhz               1169.32      1169.72      920.45       921.25
overlap_min_pct          47.14        47.49        42.53        42.76
step_max_pct             1.563        1.551        2.171        2.163
band_720                 22           22           5            5
kprime_per_v             0.4766       0.4800       0.4625       0.4675
power_mw                 4.198        4.202        3.342        3.341
duty_min_pct             49.21        49.49        49.55        49.94
duty_max_pct             50.64        50.69        51.10        51.49
Tuning (%)               39.1..42.8   39.3..42.7   36.2..40.5   36.3..40.1
Time points              153851       100253       138370       101303
CPU (min)                6.34         3.54         7.22         3.51
Wall (min)               6.35         3.57         7.39         3.69
=======================  ===========  ===========  ===========  ===========

The largest difference at any one point is 0.56 % at typical and 0.35 % at
the slow corner. The cost is set by the time step, which a sweep holds at the
value of its fastest code, so the slow codes run at up to 110 steps a cycle.
Splitting a sweep to follow the frequency costs a fresh start of 40 ns for
each part and gains less than 20 %.

3.2 Range, gain and drift
~~~~~~~~~~~~~~~~~~~~~~~~~

The tables of this section come from the deck of the previous revision
(d2bbee0), run by ``signoff sim signoff/pll.toml vco --corner typical``,
``--corner slow`` and ``--corner fast``, each at -40, 27 and 125 C, and by
``signoff sim signoff/pll.toml vco --corner fast --at temp=125 --at
vdd=1.71`` for the fast and hot crossing. The slow corner runs at 1.71 V, so
its -40 C row is the slow and cold crossing. The current deck moves them by
the amounts of section 3.1.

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
   ``signoff sim signoff/pll.toml vco --corner typical`` at 27 C with the
   deck of revision d2bbee0 (schematic),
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

3.3 Range, gain and drift at e72e246
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables of this section come from ``signoff sim signoff/pll.toml vco
--corner typical``, ``--corner slow`` and ``--corner fast`` at revision
e72e246, each at -40, 27 and 125 C (schematic, the deck of section 3.1). The
fast and hot crossing at 1.71 V was not run on this revision.

=====================  ======  =====  =====  ======  =======  =====  ==========
Corner                 f0      f63    f_low  f_high  Overlap  Step   Tuning
=====================  ======  =====  =====  ======  =======  =====  ==========
typical, -40 C         1048.5  477.7  361.3  1250.5  50.3     1.59   41.1..46.1
typical, 27 C          1026.0  482.7  370.7  1222.3  48.9     1.52   40.3..44.9
typical, 125 C         953.4   467.9  375.7  1135.2  44.0     1.45   37.5..41.1
slow, -40 C            847.0   318.9  245.6  972.5   42.2     2.10   35.7..39.5
slow, 27 C             845.5   332.7  255.4  982.3   44.0     1.96   37.0..41.3
slow, 125 C            801.5   332.3  260.0  940.5   43.6     1.99   37.0..41.3
fast, -40 C            1312.8  708.2  539.5  1589.4  53.9     1.18   43.3..47.5
fast, 27 C             1264.1  700.2  550.1  1516.8  48.7     1.19   40.1..43.7
fast, 125 C            1154.5  663.6  550.5  1378.3  41.3     1.37   35.7..38.2
=====================  ======  =====  =====  ======  =======  =====  ==========

The columns are those of section 3.2. range_low (f_low under 640 MHz),
range_high (f_high over 800 MHz) and band_overlap are met at every point;
the least margins are f_low 550.5 MHz at fast and 125 C, 14 % under 640 MHz,
and f_high 940.5 MHz at slow and 125 C, 18 % over 800 MHz.

=====================  ====  =====  =====  ==========
Corner                 Band  K'     Power  Duty
=====================  ====  =====  =====  ==========
typical, -40 C         27    0.536  6.70   46.4..50.3
typical, 27 C          26    0.508  6.71   47.4..51.2
typical, 125 C         22    0.486  6.51   48.4..52.4
slow, -40 C            8     0.475  5.45   47.6..50.7
slow, 27 C             9     0.468  5.47   48.4..51.7
slow, 125 C            6     0.460  5.33   49.2..53.2
fast, -40 C            61    0.557  8.43   45.7..49.9
fast, 27 C             60    0.522  8.41   46.5..50.7
fast, 125 C            52    0.485  8.17   47.9..52.1
=====================  ====  =====  =====  ==========

The power is 1.6 to 3.3 mW above the table of section 3.2: the 1:8 bias copy
and its 400 uA, the third copy for vr and the larger, degenerated tails of
the new bias (doc/notes/ring_current_flicker.rst section 6).

The drift at a fixed band and control voltage from -40 to 125 C, relative to
27 C, is given in the table below, read from the same runs as in section 3.2.

=========  =============  ==============  =================
Corner     Bands at 0.85  All 192 points  Bands in use
=========  =============  ==============  =================
typical    -7.1..+2.2     -7.1..+2.3      -5.9..+1.1 (15..42)
slow       -5.2..+0.2     -5.5..+1.8      -5.1..0.0 (1..19)
fast       -8.7..+3.9     -9.1..+4.8      -7.0..+2.9 (42..63)
=========  =============  ==============  =================

The drift is within the 10 % budget at every point of the three corners.
The band step is within 2 % except at slow and -40 C (2.10 %), and the least
tuning of a band is 35.7 % at slow and -40 C and at fast and 125 C, against
the 40 % budget (section 4).

3.4 Start-up and enable at e72e246
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/pll.toml vco_quick --corner slow`` and ``--corner
fast`` at revision e72e246, each at -40 and 125 C (schematic, the bench of
section 3.2), give the table below. Typical was not run on this revision.

=====================  ========  ======  =====  ========  ====  =======
Corner                 Start op  Freq    Duty   Start en  Stop  Restart
=====================  ========  ======  =====  ========  ====  =======
slow, -40 C            4.39      565.8   50.0   23.13     0.59  22.99
slow, 125 C            6.68      559.8   51.3   17.26     1.50  12.72
fast, -40 C            2.16      1031.7  48.2   13.21     0.98  9.83
fast, 125 C            1.85      931.5   50.1   12.87     4.17  9.22
=====================  ========  ======  =====  ========  ====  =======

The columns are those of section 3.2, with the power in mW of 5.38, 5.27,
8.56 and 8.27. The start from en is longer than before at slow and -40 C
(23.1 against 13.3 ns), because en now charges the gates of the larger
tails and of the 1:8 bias copy, whose diode sits behind L 6 um devices. It
is inside the 60 ns (RING_LEAD) that the ring runs in WAKE_RING before the
release after standby, and far inside the 10 us preset at cold start; the
model bench allows 40 ns for it. vco_vi holds
no filtered node: every bias node is a diode's gate, pulled to its rail
by en, so in standby nothing is held that could droop, and the restart is
set by these charging times alone.

4 Limits and Open Points
------------------------

All three rows of the specification that this bench holds (range_low,
range_high and band_overlap) are met at every corner and temperature on the
schematic of e72e246 (section 3.3). The following design targets of the
plan are not met everywhere.

- The band step reaches 2.10 % at the slow corner and -40 C, against 2 %
  (1.96 and 1.99 % at 27 and 125 C). The MIM unit is 27 % larger at the
  cap-high corner, while the fixed node capacitance grows less. A 1.4 um
  unit meets it but moves every band (doc/notes/vco_band_step_attempt.rst).
- The least tuning of a band over 0.4 to 1.3 V is 35.7 % at slow and -40 C
  and at fast and 125 C, against 40 %, because the ring's frequency follows
  its current less closely at the top of the range
  (doc/notes/vco_tuning_attempt.rst). The fast and hot crossing at 1.71 V,
  the lowest point before (34.1 %), was not run on this revision.
- The oscillator's own supply is 5.3 to 8.4 mW (8.56 mW in vco_quick at
  fast and -40 C), against the plan's 5.5 mW for the ring and its buffer.
  The 1:8 bias copy and the larger tails buy 17 dB less tail-current noise
  (doc/notes/ring_current_flicker.rst section 6).
- K' in the band nearest 720 MHz is 0.460 to 0.557 per volt, 2 % to 24 %
  above the 0.45 of the plan's first cut; Icp was set for it, and the loop's
  bandwidth stays within 0.5 to 1.05 MHz (doc/jitter.rst section 4).

The drift is now within 10 % at every point (section 3.3); the attempt of
doc/notes/vco_drift_attempt.rst is not in the circuit.

An extracted ring is expected to run at 0.45 to 0.8 of these schematic
frequencies, so the range and gain must be measured again once the cells are
drawn. The ring's phase noise is the model's, from the tail current's
relative noise of benches/tail_noise.py (doc/jitter.rst section 4); the
ring's mismatch was not simulated.
The floorplan behind the wire loads and the ring's need before it is drawn
are in section 1.6.
