Calibration Front End
=====================

1 Design
--------

In lock the loop balances charge, so a sink current that is stronger than the
source current shows up as a DN pulse that is shorter than the UP pulse, on
average. The front end measures the mismatch from the averaged on-times in
this way ("Charge Pump Mismatch in Phase-Locked Loops", section "Applications
and Interdisciplinary Connections"). cal_filter turns each pulse train into a
DC average, and cal_comparator decides which average is higher. The logic then
moves the sink trim until the decisions balance. Each average is vdd times
(1 - t/Tref), so a 5 ps difference of on-time is 0.45 mV at 1.8 V and a 20 ns
reference period, and one trim step (0.4 % at a 0.8 ns on-time) is 0.29 mV.

1.1 Averaging filter
~~~~~~~~~~~~~~~~~~~~

cal_filter has two identical averaging paths, a and b. Each path has a pair of
pass gates on its input, one from up and one from dn, then an inverter that
drives 100 kOhm (four 25 kOhm units of res_high_po_0p35) into 10.1 pF (eight
1.27 pF units of cap_mim_m3_1), a time constant of 1.0 us. The inverter
output is low while its pulse is high, so each average sits 30 to 70 mV below
vdd for on-times of 0.4 to 0.8 ns. The averages sit near vdd because the
comparator's input pair is NMOS. Its tail then comes straight from the NMOS
bias mirror, and the body effect lifts its source to about 0.9 V, which leaves
room for a 0.55 V drop across the load resistors.

The pass gates are the swap that chop and zero control. Because they sit on
the inputs, the chop mean removes every width error behind them, including
the drivers, and auto-zero with zero high removes whatever still differs
between the paths. Only the pass gates themselves stay in front of the swap.
The four gate lines come from a NAND2 and two inverters for each path, with a
dummy inverter and 35 fF on each line, because the pulse edges kick the gates
and unequal lines made UP and DN differ by 0.24 ps (doc/notes/
cal_filter_select_drive.rst). The states are listed in the table below.

=====  =====  ================  ================
chop   zero   avg_a averages    avg_b averages
=====  =====  ================  ================
low    low    UP                DN
high   low    DN                UP
any    high   UP                UP
=====  =====  ================  ================

Four dummy legs keep exactly two legs on each input in every state, so up and
dn each carry 26.2 fF whatever chop and zero are. Without them, zero changed
the PFD's load by up to 17 fF on one output, and the loop would have followed
with a phase step in every comparison (doc/notes/cal_filter_input_load.rst).

The inverter input of a dummy leg is held at vss while its pass gates are
off, because a floating input leaves the inverter conducting. gdu2 never
passes a pulse and is tied to vss. gdu1 and gdd2 each have a minimum NMOS to
vss, gated by zd and zdb, the lines that turn their own pass gates off. The
same NMOS, held off, is placed on ga, gb and gdd1, so every leg that passes a
pulse loads its input alike and the two paths stay matched. The filter then
draws little more than the switching current of its drivers and gate lines,
2.7 uA at typical and 4.2 uA at fast hot over the decisions of the cal bench
(doc/notes/cal_filter_floating_dummy.rst).

1.2 Comparator
~~~~~~~~~~~~~~

cal_comparator is a preamplifier of four resistively loaded NMOS stages with
output offset storage, then a StrongARM latch and an SR latch. The first stage
(pair 32/2, 20 uA, 55 kOhm loads, gain 10) takes the averages directly, and
1 pF on each of its outputs limits the noise band to about 4.5 MHz. Stages two
to four (pair 4/0.5, 10 uA, 110 kOhm loads, gain 9) are each coupled through
0.5 or 0.25 pF, and so is the latch. Every load is res_high_po, like the
resistor that sets ibias, so each stage drops 0.55 V and keeps its gain at
every corner. The gain ahead of the latch is about 5000.

While az is high, hvt PMOS switches hold the far side of every coupling
capacitor at vrst, 2/3 of vdd from a three-unit res_high_po divider with 2 pF
on its tap. Each capacitor then stores its stage's output offset, and because
cal_filter holds both paths on UP at that time, the first stage also stores
the offset between the paths. When az falls, all eight switches open
together. Their charge errors are divided by the first stage gain, and the
latch offset (under 20 mV) by 5000. vrst sits low enough that a saturated stage
moves a stored node by 0.55 V either way without a junction conducting, so an
overload leaves the stored offsets nearly intact (overload_shift_uv in section
4.2).

A rising clk starts a decision in the StrongARM latch. Its outputs drive two
inverters and a NOR SR latch, which keeps the state off the regenerating nodes
and holds out while the latch precharges. out is high when inp is above inn.

2 Ports
-------

The ports of cal_filter are listed in the table below, in the order of the
subcircuit.

=====  =========  ==========================================================
Port   Direction  Function
=====  =========  ==========================================================
up     input      UP from the PFD, 26.2 fF in every state
dn     input      DN from the PFD, 26.2 fF in every state
chop   input      Low: avg_a averages UP and avg_b DN. High: swapped
zero   input      High: both paths average UP, for the comparator's auto-zero
avg_a  output     Average of path a, vdd x (1 - t/Tref), 100 kOhm source
avg_b  output     Average of path b, same as avg_a
vdd    supply     1.71 to 1.89 V
vss    supply     0 V
=====  =========  ==========================================================

The ports of cal_comparator are listed in the table below, in the order of the
subcircuit.

=====  =========  ==========================================================
Port   Direction  Function
=====  =========  ==========================================================
inp    input      Positive input, from avg_a, common mode vdd - 30 to 70 mV
inn    input      Negative input, from avg_b
az     input      High: auto-zero, offsets stored. Low: comparing
clk    input      A rising edge starts a decision
out    output     High when inp > inn at the last rising clk, held between clocks
ibias  input      10 uA sourced by the bias block into a diode NMOS, about 0.85 V
vdd    supply     1.71 to 1.89 V
vss    supply     0 V
=====  =========  ==========================================================

3 Timing for the Logic
----------------------

A comparison is one auto-zero followed by up to 16 decisions, with chop held
throughout. The sequence and the times it needs are given in the table below.
Times count from the reference edge on which the logic changes the signal.

====  ===============================================  =====================
Step  Action                                           Requirement
====  ===============================================  =====================
1     Set chop and raise zero                          on a falling edge of
                                                       ref_clk
2     Raise az                                         any time
3     Wait for both averages to settle on UP           8 us after chop or
                                                       zero changes
4     Lower az                                         az high at least 1 us
5     Lower zero                                       on the falling edge
                                                       after az falls
6     Wait for the difference to settle                at least 4 us after
                                                       zero falls
7     Take decisions with rising edges of clk          0.5 us apart or more,
                                                       clk high one cycle
8     Read out                                         2 ns after clk rises
====  ===============================================  =====================

chop and zero change on the falling edge of ref_clk because the pulses follow
the rising edge, and a swap inside a pulse cuts it. The step that a cut pulse
leaves on one average (up to 0.7 mV) is gone after 8 tau, but not after the
4 us of step 6 (doc/notes/cal_zero_edge.rst).

The comparator decides correctly 80 ns apart in the benches of section 4,
where the inputs are held still. In lock the averages wander with the loop's
phase, and decisions closer than 0.5 us (25 reference cycles) see the same
part of that wander (doc/notes/cal_decision_spacing.rst).

The comparator holds its stored offsets for at least 50 us after az falls.
With chop low, out high means that the DN on-time is longer than the UP
on-time, so the sink is the weaker current. With chop high the meaning is
reversed. While az is high, out is not meaningful, and clk may run.

4 Measured Figures
------------------

All figures in this section come from the schematics (build/netlist/
cal_filter.spice and build/netlist/cal_comparator.spice, with estimated wire
loads), simulated with ``signoff sim signoff/pll.toml BENCH``, where BENCH is
cal (benches/cal.sp), cal_comparator (benches/cal_comparator.sp) or cal_filter
(benches/cal_filter.sp). Corners were run with ``--corner typical``,
``--corner slow`` and ``--corner fast``. The crossings are named slow cold
(``--corner slow --at temp=-40``) and fast hot (``--corner fast --at temp=125
--at vdd=1.71``) in the tables. Mismatch figures come from ``--samples 8``,
which runs the seeds 1 to 8. In the cal and cal_comparator benches ibias is
1.2 V across a res_high_po resistor, mirrored by a controlled source, so it
follows 1/R as the bias block does. az, zero, chop and clk pass through
sky130_fd_sc_hd__buf_2 cells.

4.1 Front end
~~~~~~~~~~~~~

The cal bench feeds up and dn from 50 MHz pulse sources with 60 ps edges
through sky130_fd_sc_hd__buf_4 cells, which stand in for the PFD's output
inverters, each output loaded with 20 fF for the pump. UP is high for 0.4 ns and
DN for 0.4 ns + delta, and both end together, as on a common reset. The filter
capacitors are preset to the settled average of UP (taken from a 100 ns run),
az is high for 0.2 us with zero high, zero falls on the falling reference edge
one cycle after az, and 16 decisions follow 2.5 us later, 80 ns apart. az and
the strobe change 0.3 ns after a rising reference edge. The bench sets reltol
to 1e-4 (doc/notes/cal_bench_timestep.rst). The figures are defined as
follows.

- ones_pos and ones_neg count decisions with out high for delta = +5 ps and
  -5 ps. Chop low (suffix chop0) must give 16 and 0, chop high (chop1) 0 and
  16.
- resolution_ps is the smallest delta of the ladder 5, 2, 1, 0.5, 0.2, 0.1,
  0.05 ps for which both signs give 16 correct decisions, with every larger
  step correct too.
- settle_us is the time from zero falling until avg_a - avg_b is within 10 %
  of its value after 8 us, for delta = +5 ps and chop low, and signal_uv is
  that final value (1.8 x 5.09 ps / 20 ns = 458 uV expected at typical from
  the widths at the buffer outputs).
- load_shift_ps is the change of the UP width minus the DN width at the
  inputs when zero rises, from two 100 ns runs at 5 ps steps.
- power_uw is the supply power of both cells and the 10 uA of ibias over the
  decisions, and filter_power_uw and comparator_power_uw are its two parts.

The results at each corner are given in the table below.

=====================  =======  ======  =======  =========  ========
Figure                 typical  slow    fast     slow cold  fast hot
=====================  =======  ======  =======  =========  ========
ones_pos_chop0         16       16      16       16         16
ones_neg_chop0         0        0       0        0          0
ones_pos_chop1         0        0       0        0          0
ones_neg_chop1         16       16      16       16         16
resolution_ps_chop0    0.05     0.1     0.05     0.1        0.05
resolution_ps_chop1    0.05     0.1     0.05     0.1        0.05
settle_us              2.50     3.28    1.88     3.02       2.08
signal_uv              485      429     482      481        408
load_shift_ps          0.0151   0.0873  -0.0161  0.0479     0.00830
filter_power_uw        4.83     4.21    5.53     4.04       7.24
comparator_power_uw    121      97.7    148      106        122
power_uw               125      102     154      110        129
=====================  =======  ======  =======  =========  ========

The figures come from ``signoff sim signoff/pll.toml cal --corner CORNER`` on
the schematics with estimated wire loads and the dummy gate holds of section
1.1, with the crossings as given at the start of this section. Every corner
gave the expected counts at 5 ps. A resolution of 0.05 ps is the finest step
of the ladder. At slow and at slow cold, 0.05 ps of either sign read as a
longer DN pulse in both chop states. Before the holds were added, slow
resolved 0.05 ps and the filter drew 23.2 uW at typical and 78.8 uW at fast
hot (doc/notes/cal_filter_floating_dummy.rst). The cal bench was not run with
mismatch.

4.2 Comparator
~~~~~~~~~~~~~~

The cal_comparator bench holds both inputs at vdd - 50 mV through 100 kOhm and
10 pF, like the filter, and auto-zeroes for 0.6 us. A differential ramp then
rises from -150 to +150 uV over 24 us with a decision every 80 ns, the input
swings by 5 mV either way for 5 us, and a second ramp follows. The figures are
defined as follows.

- offset_uv is the differential voltage at the pins midway between the last
  low and the first high decision of the first ramp. The ramp moves 1 uV
  between decisions, which sets the resolution of this figure and the next.
- overload_shift_uv is the trip point of the second ramp less that of the
  first. The two trip points are 30 us apart, so the figure also includes any
  droop of the stored offsets.
- decide_ns is the delay from clk to out at the tripping decision.
- noise_uv is the input-referred rms noise of the first stage from .noise with
  az high, 10 kHz to 1 GHz. It is an estimate, since transient runs are
  noiseless.
- power_uw is the supply power of the comparator and its 10 uA of ibias.

The results at each corner are given in the table below.

===================  =======  ========  ========  =========  ========
Figure               typical  slow      fast      slow cold  fast hot
===================  =======  ========  ========  =========  ========
offset_uv            0.939    0.885     -0.0740   1.94       -1.18
overload_shift_uv    -2.00    -0.00211  -0.00218  -0.00185   2.00
decide_ns            1.14     1.52      0.778     1.44       1.12
noise_uv             37.7     45.4      33.1      31.5       51.4
power_uw             120      97.6      148       106        122
===================  =======  ========  ========  =========  ========

The figures come from ``signoff sim signoff/pll.toml cal_comparator --corner
CORNER`` on the schematic with estimated wire loads, with the crossings as
given at the start of this section.

The spread over 8 mismatch samples at each corner, least to greatest, is given
in the table below.

===================  ===============  ===============  ===============
Figure               typical          slow             fast
===================  ===============  ===============  ===============
offset_uv            -0.0557 to 2.95  -1.10 to 2.90    -2.08 to 0.931
overload_shift_uv    -12.0 to 3.00    -18.0 to 6.00    -6.00 to 4.00
decide_ns            1.07 to 1.17     1.41 to 1.52     0.778 to 0.841
noise_uv             37.6 to 37.9     45.2 to 45.6     33.0 to 33.3
power_uw             119 to 122       96.6 to 98.5     146 to 150
===================  ===============  ===============  ===============

These figures come from ``signoff sim signoff/pll.toml cal_comparator --corner
CORNER --samples 8`` on the schematic with estimated wire loads. The crossings
were not run with mismatch. In every run of both tables each ramp changed the
decision exactly once.

4.3 Filter paths
~~~~~~~~~~~~~~~~

The cal_filter bench drives up and dn from one sky130_fd_sc_hd__buf_4, so any
difference it reads is the filter's own. It measures the mean of each driver
output, which is the settled average, over 8 reference cycles in each of the
states zero high, chop low and chop high, at 5 ps steps. The figures are in
picoseconds of on-time and are defined as follows.

- path_offset_ps is the difference between the paths with zero high, which
  auto-zero removes.
- error_chop0_ps and error_chop1_ps are what each chop state reads after
  auto-zero, with equal pulses.
- residual_ps is half the difference of the two, the on-time difference at
  which the trim search in both chop states settles.

The results are given in the table below.

==============  =======  ========  =======  =========  ========
Figure          typical  slow      fast     slow cold  fast hot
==============  =======  ========  =======  =========  ========
path_offset_ps  0        0         0        0          0
error_chop0_ps  -0.0111  -0.0585   -0.0106  -0.0585    -0.0117
error_chop1_ps  0        -0.0468   0.0106   -0.0702    0.0117
residual_ps     0.00556  0.00585   0.0106   -0.00585   0.0117
==============  =======  ========  =======  =========  ========

The figures come from ``signoff sim signoff/pll.toml cal_filter --corner
CORNER`` on the schematic with estimated wire loads and the dummy gate holds,
with the crossings as given at the start of this section. The bench reads
each average to 1 uV, so these figures move in steps of 0.011 ps at 1.8 V
(0.012 ps at 1.71 V), and 0 means less than one step. Every figure is within
three steps of its value before the holds were added, and the path offset is
still below one step at every corner.

The spread over 8 mismatch samples at each corner, least to greatest, is given
in the table below, with the standard deviation of residual_ps.

=================  ===============  ===============  ===============
Figure             typical          slow             fast
=================  ===============  ===============  ===============
path_offset_ps     -25.3 to 47.5    -50.3 to 84.8    -19.9 to 40.3
error_chop0_ps     -1.94 to 4.58    -1.51 to 4.62    -2.85 to 5.80
error_chop1_ps     -3.92 to 2.80    -4.32 to 2.80    -4.57 to 4.48
residual_ps        -1.62 to 1.95    -1.67 to 2.05    -2.44 to 1.85
residual_ps sigma  1.12             1.12             1.54
=================  ===============  ===============  ===============

These figures come from ``signoff sim signoff/pll.toml cal_filter --corner
CORNER --samples 8`` on the schematic with estimated wire loads and the dummy
gate holds. The crossings were not run with mismatch. With the added devices
the same seeds give different draws (the path offset of one sample moved by
100 ps), so these are new samples and not the earlier ones with the holds
added. The earlier set gave a residual of -1.63 to 1.56 ps at typical and
-2.54 to 1.34 ps at fast, with standard deviations of 1.10 and 1.21 ps.

5 Limits of These Results
-------------------------

The figures are from schematics with estimated wire loads. Transient runs
carry no device noise, so the resolution figures show systematic errors only.
The noise that a decision sees is estimated at about 60 uV rms at typical. It
is made of 38 uV from the first stage, sampled once at auto-zero and again at
the decision, and 20 uV (kT/C) from each filter capacitor. That is a fifth of
a trim step at a 0.8 ns on-time and less than half of one at 0.4 ns, which is
why the logic takes 16 decisions. At fast hot the first stage gives 51 uV, and
the same sum is about 80 uV, more than half a trim step at 0.4 ns. The front
end was not run with the modulator's on-time variation, which the logic bench
covers with the model. Mismatch was run with the comparator and filter benches
at the typical, slow and fast corners, and not at the crossings. The cal bench
was not run with mismatch.
