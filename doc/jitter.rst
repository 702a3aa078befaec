.. ---------------------------------------------------------------------------
.. jitter.rst : linear loop, phase noise and jitter budget
.. ---------------------------------------------------------------------------

Loop Dynamics and Jitter Budget
===============================

1 Design
--------

The loop's small-signal behaviour and its random jitter are computed from a
linear phase-domain model of the loop (model/loop_linear.py) that takes its
elements from the parameter file of the corner. The open-loop gain is

.. math::

   A(s) = \frac{I_{cp} K_{vco} Z(s)}{N s} e^{-s T_{ref}/2}

where Z is the transimpedance of the filter from the pump current to vctrl
(C2, R1 with C1, and R3 with C3), Kvco is in Hz/V and the exponential is the
half-period sampling delay of the PFD. Icp is the mean of the source and sink
currents at the lock voltage for the trim code on which the calibration ends,
which is the code where Idn - Iup equals the pump's own charge over the mean
on-time (the reset width plus the modulator's mean phase excursion). Kvco is
the slope, at the lock voltage, of a quadratic through the three ring-table
points nearest it, in the band that the band search picks at the corner's
temperature (a binary search at 0.85 V that keeps the nearer of the final two
bands).

The bandwidth is the -3 dB frequency of A/(1 + A), the response from
reference phase to output phase divided by N, above its peaking. The phase
margin is 180 degrees plus the phase of A where its magnitude is one. Both are
given at ratios 12.8, 14.4 and 16.0 (640, 720 and 800 MHz). The row takes the
least margin, and the bandwidth furthest from the 0.70 MHz of the nominal
design.

The jitter budget (model/jitter_budget.py) runs three short decks at the lock
point of 720 MHz, adds every source through its transfer to the output phase,
and integrates the one-sided output phase spectrum from 10 kHz to 25 MHz. Every
figure is an estimate from simulated sensitivities and from .noise at
operating points, because ngspice's devices are silent in transient.

2 Sources
---------

The sources and their transfers to the output phase are listed in the table
below. E = 1/(1 + A) is the loop's high-pass from the ring's own phase, and
H = A/(1 + A) its low-pass.

=====================  ==========================================================  ===========================
Source                 Spectrum                                                    Transfer
=====================  ==========================================================  ===========================
Ring, stage devices    ISF-weighted .noise of one stage at 12 points of the cycle  E
Ring, current          Relative noise of the tail current with vco_vi, times gain  E
Bias (ibias_vco)       Share of the bandgap block in the same current              E
Modulator              MASH 1-1-1 quantisation, white over one step                H
Pump                   .noise with both switches on and off, gated by the duty     2 pi N H / Icp
Filter                 4kTR of R1 and of R3                                        filter to vctrl, Kvco, E
Reference              -150 dBc/Hz at 50 MHz                                       N H
PFD and divider        50 fs rms an edge, estimated and not simulated              N H
=====================  ==========================================================  ===========================

The ring's impulse sensitivity comes from 40 charge kicks of 2 fC on ring1p
in one transient (benches/ring_isf.sp), spread over the cycle by a spacing of
5.618 periods. The phase each kick adds is read from the edges after it
against the edges before it, projected at the mean of the local periods, so
that a slow drift of the ring cancels. The sensitivity of every other ring
node follows by the measured stage delay and the half-period between the p and
n sides.

The stage's device noise comes from benches/ring_noise.sp, which holds every
terminal of one delay cell, and its tail nodes, at the voltages of 12 points
of an unkicked cycle of the same transient. The current each source drives
into outp and outn is weighted by those nodes' sensitivities at that point, so
that the output is the rate of excess phase. The level near the carrier,
averaged over the cycle and taken three times for the three stages, is the
white part. The rise below it is summed over the cycle as if fully correlated,
which bounds the conversion of the stage devices' flicker noise from above.

The ring's frequency follows the mean current of its tails. The same deck holds
the three stages' tail devices at their mean drain voltages, driven by vco_vi
and the bias block, and gives the relative noise of their current, half from
each side. A copy fed by a noiseless 50 uA separates the bias block's share.
The current-to-frequency gain is K' of the ring (Kvco/f) over K' of the tail
current, the latter from the same deck at vctrl 50 mV either side of the lock
point. The phase spectrum is (gain f0 / f)^2 times the relative noise.

benches/pump_noise.sp holds vcp at the lock voltage with the calibrated code
and gives the output current noise with both switches on, as while UP and DN
overlap, and with both off. The mean on-time d over the reference period
weighs them: d^2 of the on-state spectrum at baseband, and d(1 - d) of its
level at 50 MHz, which the gate's sidebands fold down, and the same with 1 - d
for the off state.

3 Runs
------

The three decks are run one after another through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST by measure() in model/jitter_budget.py, which returns the keys
that the model bench adds to the parameter file. The decks are listed in the
table below.

=====================  ===========================================  ===============
Deck                   Content                                      CPU, typical
=====================  ===========================================  ===============
ring_isf.sp            bias, ring, 40 kicks, 200 steps a cycle      73 s
ring_noise.sp          14 .noise sweeps, 10 kHz to 1 GHz            5 s
pump_noise.sp          2 .noise sweeps, 10 kHz to 1 GHz             5 s
=====================  ===========================================  ===============

Outside a bench the budget runs as ``python3 model/jitter_budget.py PARAMS
--run --table TABLE``, which writes its own header and netlist from the kit
and build/netlist.

4 Typical Figures
-----------------

All figures in this section come from the schematic with estimated wire
loads and the extracted pump, at typical, 27 C and 1.8 V, with the ring bias
of doc/notes/ring_current_flicker.rst section 4. The parameter file was made
by ``signoff sim signoff/pll.toml model --corner typical`` at e72e246, and
the tables by ``python3 model/loop_linear.py PARAMS`` and ``python3
model/jitter_budget.py PARAMS`` on that file. They are model figures, that
is, the linear loop fed by simulated block data.

The loop at each ratio is given in the table below.

=====================  =======  =======  =======  ===========
Figure                 640      720      800      Unit
=====================  =======  =======  =======  ===========
Band                   36       26       18
vctrl at lock          0.845    0.844    0.853    V
Trim code              32       32       32
Kvco                   339.9    375.8    407.0    MHz/V
Icp                    16.01    16.01    16.01    uA
Crossover              0.548    0.539    0.526    MHz
Bandwidth              0.850    0.834    0.812    MHz
Phase margin           63.5     63.6     63.6     degrees
=====================  =======  =======  =======  ===========

The printed rows are bandwidth_mhz 0.850 (limit 0.4 to 1.2) and
phase_margin_deg 63.5 (limit 55). Kvco/N stays within 5 % over the ratios,
because K' is a resistor ratio, so the three ratios give nearly the same loop.
R3 and C3 are those of the plan, so the third pole stays at 15.9 MHz, about
30 times the crossover.

The measured sensitivities and noise at the 720 MHz lock point are given in
the table below.

=======================================  ===============  ==========
Figure                                   Value            Unit
=======================================  ===============  ==========
Ring frequency in the kicked run         720.4            MHz
Sensitivity of ring1p, rms               1.56             mrad/fC
Stage delay                              0.167            cycle
Tail current noise at 100 kHz, 1 MHz     0.114, 0.066     ppm/rtHz
Bias share at 100 kHz, 1 MHz             0.052, 0.021     ppm/rtHz
K' of the tail current                   0.624            1/V
K' of the ring                           0.519            1/V
Current-to-frequency gain                0.836
Pump noise, on, at 100 kHz, 1 MHz        8.4, 7.5         pA/rtHz
Pump on-time duty                        0.049
=======================================  ===============  ==========

The tail current noise is that of vco_vi and the tails with a noiseless bias
current, and the bias share is the bias block's part added to it, both read
from the budget's ring_current.dat and ring_current_bias.dat.

The jitter of each source is given in the table below, beside the plan's
budget.

=========================  =======  ======  ================================
Source                     Jitter   Budget  Note
=========================  =======  ======  ================================
Ring                       20.3     20      tail current 19.6, stages 5.5
Bias (ibias_vco)           6.8
Modulator                  6.2      15
Pump                       2.5      10      with the filter
Filter (R1, R3)            2.2
Reference, PFD, divider    0.15     10      -150 dBc/Hz, 50 fs an edge
Total                      22.5     29      jitter_rms_ps, limit 45
=========================  =======  ======  ================================

Jitter is in ps rms from 10 kHz to 25 MHz. The total meets the 45 ps limit
with 22.5 ps of margin. The ring still gives most of it, through the flicker
noise of its tail current, and is 0.3 ps over the plan's 20 ps for it. The
output phase noise is -82.5 dBc/Hz at 100 kHz, -88.8 dBc/Hz at 1 MHz and
-105.5 dBc/Hz at 10 MHz.

The free-running ring reads -65.7 dBc/Hz at 100 kHz and -90.8 dBc/Hz at
1 MHz from 720 MHz, against -49.8 and -77.7 dBc/Hz with the ring bias of
70c44d1. With the oscillator's 6.6 mW at 0.85 V (vco bench, typical, 27 C)
its figure of merit at 1 MHz,

.. math::

   FOM = -L(\Delta f) + 20 \log_{10}(f_0 / \Delta f) - 10 \log_{10}(P / 1\,\mathrm{mW})

is 90.8 + 57.1 - 8.2 = 139.7 dB. The loop suppresses this noise inside its
0.8 MHz bandwidth, below which the ring's phase noise rises by 25 dB a decade.

The three corners are given in the table below, from the model bench at each
corner at e72e246.

=========================  =======  =======  =======
Figure                     typical  slow     fast
=========================  =======  =======  =======
jitter_rms_ps              22.5     24.5     21.6
Ring, of it                20.3     22.4     18.7
Bias (ibias_vco)           6.8      8.1      5.7
Modulator                  6.2      4.3      8.7
Pump                       2.5      3.0      2.2
Filter                     2.2      2.6      1.9
Bandwidth, least (MHz)     0.812    0.756    0.885
Bandwidth, greatest (MHz)  0.850    0.789    0.976
Phase margin, least (deg)  63.5     63.3     62.9
Ring, 100 kHz (dBc/Hz)     -65.7    -66.3    -65.2
Ring, 1 MHz (dBc/Hz)       -90.8    -90.3    -91.1
=========================  =======  =======  =======

The bandwidth stays within 0.5 to 1.05 MHz at every corner and ratio
(design review E3), and the phase margin at 62.9 degrees or more.

The output phase noise by source is shown in the figure below.

.. figure:: plots/phase_noise.png

   Output phase noise by source at 720 MHz, typical, from the spectra table
   that ``model/jitter_budget.py PARAMS --table`` made from the model.params of
   ``signoff sim signoff/pll.toml model --corner typical`` at e72e246
   (jitter_rms_ps 22.5, output -82.5 dBc/Hz at 100 kHz and -88.8 dBc/Hz at
   1 MHz), drawn by doc/plots/phase_noise.py. The dotted line is the ring
   without the loop. Estimate from the schematic with the extracted pump.

5 Limits of These Results
-------------------------

The figures come from the schematic with estimated wire loads. An extracted
ring runs at 0.45 to 0.8 of its schematic frequency with more node
capacitance, so its sensitivity and its gain change once it is drawn. The
stage devices' flicker conversion is an upper bound. The reference floor is
the input's specification, and the PFD and divider edges are an estimate, not
a simulation. The modulator's noise is the white-quantisation estimate and
holds no spur. The kicked ring carries 40 fF in place of the divider and the
output buffer and ran at 720.4 MHz at typical, and the budget is computed at
720 MHz only.
