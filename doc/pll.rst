.. ---------------------------------------------------------------------------
.. pll.rst : closed loop on transistors, design and results
.. ---------------------------------------------------------------------------

Synthesizer Loop
================

1 Design
--------

The loop is a type-II charge-pump PLL. A 50 MHz reference and the divider
output meet at the PFD, whose UP and DN pulses drive a 16 uA pump with a 6-bit
sink trim. The pump charges a passive third-order filter (R1 8.4 kOhm, C1
160 pF, C2 4.6 pF, R3 5 kOhm, C3 2 pF), whose output vctrl tunes the
three-stage ring through vco_vi. The ring's 6-bit band bank sets the range, so
the loop runs with vctrl near 0.85 V in every band. The divider's four 2/3
cells take the ratio from the MASH 1-1-1 modulator, which is clocked by the
divider output and gives 14.4 on average at 720 MHz. The bias block makes the
pump, ring and comparator currents as its bandgap voltage across res_high_po,
so Icp times R1 and the ring's relative gain K' are resistor ratios.

spice/pll.spice is the top level. Every logic input passes a kit buffer
(sky130_fd_sc_hd__buf_1, buf_2 on the ratio bus and buf_8 on the reference)
before it reaches an analog block, and every analog output that logic reads
passes a buf_1 or buf_2. Wire loads of 10 to 20 fF sit on every net between
blocks. The calibration front end (cal_filter and cal_comparator) takes UP and
DN from the PFD in lock.

2 Ports
-------

The ports of subcircuit pll are listed in the table below, in their order.

====================  =========  ==================================================
Port                  Direction  Function
====================  =========  ==================================================
ref_clk               input      50 MHz reference
clk_out               output     Output clock, outbuf into 200 fF
fdiv                  output     Divider output, the modulator's clock
up_mon, dn_mon        output     PFD outputs for the lock detector
cal_out               output     Comparator decision
bias_en               input      Bias block enable
pump_en               input      Charge pump enable
vco_en                input      Ring enable
preset_en             input      Connects vctrl to vref
pfd_rst               input      Holds the PFD in reset
div_rst               input      Holds the divider and its retiming flip-flop in reset
out_en                input      Output buffer enable
band5 .. band0        input      Band code, a higher code is slower
trim5 .. trim0        input      Pump sink trim, a higher code is a stronger sink
ratio4 .. ratio0      input      Divider ratio, 9 to 20
cal_chop              input      Swaps the two averaging paths
cal_zero              input      Feeds both averages from UP
cal_az                input      Comparator auto-zero
cal_clk               input      Comparator strobe
vdd, vss              supply     1.8 V and ground
====================  =========  ==================================================

3 Loop Bench
------------

benches/loop.py is the loop bench. It runs every block from the schematic and
the control logic (rtl/pll_logic.sv, which holds the modulator) through
d_cosim, and presets the loop from its own block runs at the corner. It runs
the model bench's block runs and the model's calibration at the same corner
first (section 3.4).

3.1 Presets
~~~~~~~~~~~

The oscillator's block runs use a deck of bias, ring, divider at ratio 14 and
output buffer, and read the frequency over 16 cycles from the eighth rising
edge. Several points of one deck are swept with alter, and up to three decks
run side by side. The band and a first control voltage come from the ring
table of the model flow that the bench has just run at this corner: the
model's own band search (the nearer to 720 MHz of the two codes that bracket it
at 0.85 V) and the table's control voltage for 720 MHz in that band. The
band's oscillator is then run at that voltage and 0.04 and 0.1 V either side,
beside pump_balance and bias_point, and a least-squares quadratic through
those runs gives the preset control voltage (dhow/loop.py, tuning_fit). Where
the preset lies more than 15 mV from the first voltage, the oscillator and
pump_balance are run there once more and the quadratic is taken again. Where
720 MHz lies outside the 0.2 V span, the span is moved along the line through
its ends, up to three times in all.

The frequency read from one run spreads by about 0.15 % from run to run
(1 MHz, the fit's residual is printed as preset_fit_rms_pct), which is as much
as 3 mV of control voltage. Earlier versions preset the single run nearest to
720 MHz and gave the fitted oscillator that run and the two 0.1 V either side,
so at slow two runs 1.2 mV apart read 719.7 and 722.0 MHz, and at typical the
slope above the lock point was 329 MHz/V against a local 353 MHz/V, with the
loop steps run at 7 % less gain than the model's (runs of ``python3
benches/loop.py --corner slow --vdd 1.71 --temp 125 --no-cal`` and ``signoff
sim signoff/pll.toml loop --corner typical`` on the tree of commit e25d04a with
the presets from the model's table). The fitted oscillator now holds the
quadratic's values at the preset and 0.04 and 0.1 V either side of the first
voltage, and interpolates linearly between them.

The model's table is fitted to the ring with its first divider cell as the
only load, and at the fast corner it read 0.9 % below the loop deck at band 50
and 0.85 V (run ``signoff sim signoff/pll.toml loop --corner fast`` of commit
50370c6). With ``--no-model`` or ``--model-params`` no table of this corner
exists, and the band is searched as before: bands 4, 32 and 60 at 0.85 V, the
band interpolated, the period being close to linear in the code, and the
bracket run, then 0.75 and 0.95 V at that band for the first voltage.

pump_balance runs the pump at the control voltage for every trim code, and
preset_dc_balance_trim is the code of least DC mismatch. The bias block's
operating point is given to every loop deck as .nodeset, and vref in each loop
run must stay within 2 % of it.

3.2 Runs
~~~~~~~~

A closed loop with every block on transistors runs at about 0.8 s of CPU per
nanosecond, so the 7 us that settling needs would take about 1.5 hours at a
corner (doc/notes/loop_cpu_time.rst). The bench therefore makes its figures in
the runs listed below, and each figure names its run. The runs on the fitted
oscillator replace the ring, divider and output buffer by an oscillator fitted
to this corner's block runs and a counter with the divider's ratio timing,
with bias, PFD, pump, filter, preset switch and the calibration front end on
transistors. Their largest step is 250 ps (doc/notes/loop_settle_step.rst).

- loop_settle runs the fitted loop for 7 us from a 2 ns phase error at ratio
  14.4. It gives lock_time_us, static_phase_error_ps, the phase step figures
  of section 3.3, and the on-times and averages of the last 128 cycles.
- loop_check runs ten reference cycles with every block on transistors,
  started in lock with 0.5 ns of phase error. It gives the count of input
  edges in every divider period (transistor_count_errors), the sign of each
  cycle's vcp step against the phase error where that exceeds 100 ps
  (transistor_correction_ok), and the supply power (power_mw).
- loop_step runs the fitted loop in lock for 50 reference cycles, then steps
  the reference period from 20 ns to 20 x 14.4/14.5 ns, the frequency step of
  a ratio change from 14.4 to 14.5, and runs 5 us more.
- cal_plusN and cal_minusN run the fitted loop with the trim N codes above and
  below the on-time balance code, for N of 1, 2 and 4.

pll_logic runs in every loop deck from preset registers (START_CLOSED, band
and trim forced to the presets, INT 14 and FRAC 26214). It releases the
divider and the PFD on its own reference edges, drives the ratio, and its lock
detector reads the transistors' UP and DN. The bias, pump and ring enables and
the band and trim codes stay on the bench's sources at the levels of those
registers, so that the operating point keeps the bias block on. The reference
runs from 5 ns, and the edge of the first comparison is placed for the
run's phase error. That error is taken less the modulator's phase, which the
bench computes ahead from the modulator's sequence
(doc/notes/loop_modulator_start_phase.rst). locked_rise_us is the time from
the first comparison of loop_settle to the rise of locked. ``--modulator-only``
cosimulates the modulator alone, as earlier versions of the bench did.

loop_check's start run is on transistors and takes longest, so loop_settle and
loop_step start as soon as their own start run ends, beside it. The
calibration runs follow loop_settle, three at a time. In lock the loop balances charge,
Iup (t + e) = Idn t - Q, where t is the DN on-time, e the signed static error
(fb late is positive) and Q the pump's own charge in a cycle. From loop_settle's
last 128 cycles and pump_balance's currents the bench predicts the code whose
sink current is nearest to Iup + Q/t (cal_predicted_trim). That prediction
takes the sink's DC step for the step that a code makes in the loop, and in the
calibration runs one code moves the on-time difference about 2.8 times as far
(doc/notes/pump_extracted_calibration.rst). It therefore only places the first
two calibration runs, 6 codes either side of the predicted code.
Each run's UP less DN on-time is measured at the detector's outputs over its
decisions and the microsecond of averaging before them, and the straight line
through the two runs gives the code where the difference crosses zero
(cal_balance_code, rounded to cal_balance_trim) and the on-time that one code
moves (cal_code_step_ps). The runs at 4 codes either side of cal_balance_trim
follow, unless the first two already hold them. The on-time difference is
close to linear in the code (at typical, 2.51, 32.34 and 61.93 ps at codes 34,
40 and 46 in ``signoff sim signoff/pll.toml loop --corner typical`` at commit
4011a0e, schematic with the extracted pump). The line through the two outer
runs puts the balance at 33.49 against 33.48 through all three, so the third
run of the first round, which earlier versions made, is left out. Each
calibration run took 16 to 23 minutes at one thread in that run.

Each calibration run starts in lock. The reference is placed for the static
error expected at its code (from the prediction for the first two, from the
line through their phase errors for the last two), the filter nets are set to
the control voltage, and both averages are set to loop_settle's UP average by
.ic. The comparator is auto-zeroed with both averages on UP for 1 us, zero
falls on a falling reference edge, the difference of the averages settles for
3 us, and 16 decisions follow 25 reference cycles apart. A stronger sink (a
higher code) lengthens UP, so a decision is counted as wrong when it reads
high in a run whose UP on-time is the longer, or low in one whose DN on-time
is the longer (cal_cN_wrong). cal_sign_ok is 1 when the runs at 4 codes below
and above cal_balance_trim measure on-time differences of opposite sign and
both show the sign by a majority of their decisions. The bench fails when
those two runs do not lie either side of the balance.

The phase error of a cycle is the fb edge less the reference edge, less the
modulator's own phase, which is the running sum of the ratio's departure from
14.4 in oscillator periods. In loop_step each oscillator period is the
reference period of its cycle divided by 14.4. lock_time_us is the time after
which the mean over 8 cycles stays within 100 ps of the mean of the last 128
cycles. static_phase_error_ps is the magnitude of that final mean.

3.3 Model Against Transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The response to a step is the phase error of every cycle from the step on,
less its mean over the last 64 cycles. A phase step starts at its full size,
so its peak excursion is the overshoot past the final value, divided by the
magnitude of the size. A frequency step starts at zero, and its peak
excursion is the largest departure. The settling time runs from the step to
the first cycle after which the response stays within 10 % of the size (phase
step) or of the peak (frequency step). phase_step_error_pct and
frequency_step_error_pct are the larger relative difference between model and
transistors in peak excursion and in settling time, taken against the
transistors' figure.

The transistor responses are loop_settle from its first comparison and
loop_step from its first short reference period. The model's are the
scenarios phase_step and ref_step of model/run.py, run from the parameters
that the model bench fits at the same corner, with the trim that the model's
calibration ends on. The overshoot is taken relative to the size, so that the
few picoseconds by which the transistor step departs from 2 ns do not enter
the figure. dhow/loop.py holds the measure
(step_figures, step_error_pct).

3.4 Trim Preset
~~~~~~~~~~~~~~~

static_phase_error is specified with the trim preset to the calibration's
result. The bench presets the code that the calibration logic ends on in
the model at this corner (scenario cal), and names that source in its
output. A model flow that fails fails the bench. While working,
``--model-params FILE`` runs the model on a given params file in place of the
model bench's flow, and ``--no-model`` leaves the model out, presets the DC
balance code of pump_balance and prints neither step comparison.

The bench runs the model bench's block runs itself (benches/model.py,
step_flow), but not its lock-state ripple run or its noise runs, which bear on
no step response, and the model's ring then takes its ripple as zero. On the
parameters of the loop bench at typical in the clean CI run of 583ac24, the
zero ripple moved the model's phase and frequency step responses by at most
0.035 ps against a 2 ns step, and the calibration still ended on code 32.

4 Results
---------

4.1 Corners
~~~~~~~~~~~

The figures of the bench at every corner are given in the table below, from
the clean CI run of commit d34ac02 (doc/ci_time.rst). They come from the
schematic with estimated wire loads. The trim was preset to the code that the
calibration logic ends on in the model at each corner.

=============================  =======  =======  =======  =======  ===================
Figure                         Typical  Slow     Fast     Limit    Run
=============================  =======  =======  =======  =======  ===================
preset_band                    22       6        50                model's ring table
preset_vctrl_v                 0.8168   0.8128   0.8280            quadratic fit
preset_trim                    29       32       30                model, scenario cal
preset_dc_balance_trim         32       32       32                pump_balance
lock_time_us                   2.56     2.94     2.22     10       loop_settle
static_phase_error_ps          3.05     7.08     0.44     40       loop_settle
locked_rise_us                 1.24     1.24     1.24              loop_settle
phase_step_overshoot_pct       -16.4    -14.8    -18.8             loop_settle
phase_step_settling_us         1.88     2.10     1.74              loop_settle
frequency_step_peak_ps         1760     2071     1619              loop_step
frequency_step_settling_us     2.83     3.31     2.37              loop_step
phase_step_error_pct           0.73     1.81     4.40     20       model and loop_settle
frequency_step_error_pct       10.5     23.4     3.8      20       model and loop_step
transistor_count_errors        0        0        0        0        loop_check
transistor_correction_ok       1        1        1        1        loop_check
power_mw                       6.02     5.07     7.19     20       loop_check
=============================  =======  =======  =======  =======  ===================

frequency_step_error_pct misses at slow, where the model settles in 4.08 us
and the loop in 3.31 us (doc/notes/loop_frequency_step_tail.rst). locked rises
before lock_time_us because the lock detector counts 64 cycles within its own
window, which is wider than the 100 ps of the lock time.

4.2 Calibration Runs
~~~~~~~~~~~~~~~~~~~~

The calibration runs of the clean CI run of 85c4eed, on the extracted pump, are
given in the table below. Each run is listed by its trim code, with its UP less
DN on-time in picoseconds and its wrong decisions of 16 in brackets. The runs
at 4 codes either side of the measured balance are marked with an asterisk.

=========================  ===================  ===================  ===================
Figure                     Typical              Slow                 Fast
=========================  ===================  ===================  ===================
cal_predicted_trim         37                   32                   42
First three runs           31: -9.2 (0)         26: -30.2 (0)        36: +8.0 (2)
                           37: +21.3 (0) *      32: -0.2 (6)         42: +34.5 (0)
                           43: +50.8 (0)        38: +31.6 (0)        48: +60.9 (0)
cal_balance_code           32.8                 31.9                 34.2
cal_code_step_ps           5.00                 5.15                 4.40
Runs at the balance +-4    29: -19.7 (0) *      28: -19.4 (0) *      30: -19.8 (0) *
                                                36: +20.9 (0) *      38: +17.0 (0) *
cal_sign_ok                1                    1                    1
=========================  ===================  ===================  ===================

The front end therefore reads the sign at 4 codes from the balance without a
wrong decision at every corner. It errs only near the balance, in 6 of 16 at
slow with 0.2 ps of difference and in 2 of 16 at fast with 8 ps. The
prediction from loop_settle lay 4 and 8 codes above the measured balance at
typical and fast, because one code moves the on-time about 2.8 times as far as
the sink's DC step predicts and loop_settle's last cycles still carry the lock
transient's tail (doc/notes/pump_extracted_calibration.rst). The calibration
logic in the model ends at code 31 at typical, which takes each code's DC sink
current (signoff/pending, model-trim-step).

4.4 Run Time
~~~~~~~~~~~~

The wall and CPU time of the bench at typical are given in the table below.
Every run shared the machine's 8 cores with other simulations, with at most
three ngspice processes of the bench at once. Before is ``signoff sim
signoff/pll.toml loop --corner typical`` with the previous bench, after1 the
first run of this version (modulator alone, stopped after its first
calibration round), and final3 a later run with the model on a given params
file, which takes under a second. The six calibration runs of 12 us
take two rounds of about 12 minutes and are now the longest part.

=========================  =============  ==========  ==========
Part                       Before         after1      final3
=========================  =============  ==========  ==========
Presets, wall              7.5 min        4.0 min     4.5 min
Start runs, wall           1.3 min        1.4 min     3.9 min
loop_settle, wall          16 min         7.5 min     7.0 min
Calibration runs           2 of 16 us     6 of 12 us  6 of 12 us
Whole bench, wall          54.1 min       stopped     39.1 min
Whole bench, CPU           88.6 min       stopped     101.5 min
=========================  =============  ==========  ==========

In the clean CI run of d34ac02, with the model flow in front and the presets
from its ring table, the bench took 54.6, 51.9 and 63.6 minutes of wall time
and 111.1, 105.7 and 124.4 CPU minutes at typical, slow and fast.

5 Swap Sequence
---------------

The loop was first closed with every block behavioural (``make
loop-behavioural``, spice/behavioural/), and then one block at a time was
swapped for its schematic in the settling configuration. Each step ran
``python3 benches/loop.py --behavioural LIST`` at typical, where LIST holds
the blocks still behavioural. The steps are given in the table below.

=====  =====================  ==========  ============  ===============================
Step   Blocks on transistors  Lock (us)   Static (ps)   Result
=====  =====================  ==========  ============  ===============================
0      none                   2.3         16            Locks
1      pfd                    2.34        8.4           Locks
2      + chargepump           2.18        13.2          Locks
3      + loopfilter           2.32        13.3          Locks
4      + bias                 2.30        14.2          Locked after the .nodeset fix
5      + preset_switch        0.84        4.9           See below
6      every block            2.20        6.75          Locks, all rows met
=====  =====================  ==========  ============  ===============================

Steps 0 to 5 ran with device bypass in the loop decks. Step 4 first failed
because the operating point left the bandgap off (doc/notes/loop_bias_nodeset.rst).
The first run of step 6 locked in 0.78 us with a static error of 19.5 ps, but
its bias block sat at a false operating point with vref at 1.6 V, and the
ten-cycle check showed the ring at 1.13 GHz (doc/notes/loop_device_bypass.rst).
Step 5's short lock time is consistent with the same fault, and that step was
not run again. With bypass removed, step 6 gave the figures in the table. In
the behavioural steps the check run with the behavioural ring missed its
count, because that model runs 3 to 4 % away from its block run, so only the
settling figures of those steps are given.

6 Standby and Relock
--------------------

The standby bench (benches/standby.py, ``signoff sim signoff/pll.toml
standby --corner typical``) shows the standby path on transistors at typical,
with pll_logic cosimulated in every run, in five transient runs that hand
their node voltages on by ngspice's wrnodev:

======================  ==============================================  ============
Run                     What it holds                                   Step
======================  ==============================================  ============
entry_start             the closed-loop start up to the first           28 ps
                        comparison; ring start, divider delay
standby_entry           from the same start, five comparisons in lock,  28 ps
                        then the standby pin; the sequencer holds the
                        PFD and divider and stops bias, ring and pump
standby_hold            100 us of standby from standby_entry's final    20 ns largest
                        voltages, the logic started in SLEEP
                        (START_SLEEP), then the exit and the bias's
                        microsecond up to the cycle that enables the ring
relock_settle           from standby_hold's final voltages: the ring's  1 ns largest
                        enable, the release and 7 us of relock, the ring
                        as the fitted oscillator gated by its enable and
                        started with its measured start-up delay
relock_check            the same start with every block on transistors  28 ps
                        up to ten reference cycles after the release
======================  ==============================================  ============

The presets come from oscillator block runs at bands 4 and 28, three control
voltages in the band found, and one run of the loop deck at 0.85 V that moves
the quadratic onto the ring as the loop deck loads it; the pump's trim is the
code of least DC mismatch at 0.85 V. relock_us follows the lock_time
criterion of the loop bench, counted from the fall of the standby pin, and the
first phase error after the release is given by both relock runs. The bench
checks the entry's order (out_en, then the PFD and divider holds, then bias,
ring and pump), that nothing but the bias comes on in standby, that the ring
does not run, and the exit's order against doc/blocks/logic.rst section 1.6:
the bias 50 cycles ahead, the ring enabled 3 reference cycles (60 ns) before
the release, div_rst falling on a rising reference edge and retimed to the
ring by the divider, and pfd_rst on the next falling edge.

The figures below come from ``signoff sim signoff/pll.toml standby --corner
typical`` at commit cce8096, on the schematics with the extracted pump. They
are given in the table below.

==============================  ==========  ===================================
Figure                          Value       Run
==============================  ==========  ===================================
preset band, vctrl, trim        23, 0.8628  oscillator runs, ring in the loop
                                V, 32       deck 0.84 % slower than alone
ring start after its enable     14.24 ns    entry_start
divider delay, ring to fb       561 ps      entry_start
first phase error in lock       -2.30 ps    standby_entry, placed by the
                                            reference plan
mean phase error, 5 cycles      -92 ps      standby_entry, 0.22 % fast
entry order                     ok          out_en, then PFD and divider holds
                                            10.0 ns later, then bias, ring
                                            and pump 10.0 ns after that
vctrl in lock, after charge     0.8668,     standby_hold
sharing, at the exit            0.8636,
                                0.8636 V
ring edges in standby           1           standby_hold, a slow drift of the
                                            stopped ring past the buffer's
                                            threshold, not a running ring
exit order                      ok          bias 1000 ns, ring 60.0 ns ahead of
                                            the release; div_rst 1.04 ns after
                                            a rising edge, pfd_rst 1.04 ns
                                            after the next falling edge
static error after relock       -19.7 ps    relock_settle, last 128 cycles
ring start, fb delay            13.70 ns,   relock_check
                                564 ps
ratio count errors              0           relock_check, ten cycles
ring frequency, first and       +0.23 %,    relock_check, against 720 MHz
tenth fb period                 -3.14 %
CPU, wall                       5542 s,     the bench, on the machine of
                                4012 s      doc/ci_time.rst section 7, partly
                                            beside other runs
==============================  ==========  ===================================

The ring's start and the divider's delay after the standby run match those
of the start from the preset within 0.6 ns and 3 ps. vctrl falls by 3.2 mV as
C2 and C3 share their charge with C1 in the first microsecond, and moves by
under 0.02 mV over the rest of the 100 us. A development run at cce8096 with
the standby run at a 5 ns largest step, and its reference times rounded to
0.1 ns near the exit, gave the same vctrl to 0.01 mV and the same supply
current, and a relock_us 0.04 us longer.

The supply in standby, the first phase error after the release and relock_us
are given from the standby bench of the clean CI run of e69e2c0, on a later
tree that changed among others the ring's bias (design review E1), the release
latency (E4) and vco_vi's switches in standby; the table's other figures are
those of cce8096. In standby at typical the supply draws 75.6 uA from 60 to 98
us after entry. It is not measured at other corners or after a longer standby,
and what draws it is not yet traced (signoff/pending, standby-current). The
first phase error after the release is 2.67 ns in relock_settle and 2.24 ns in
relock_check, against 0.59 ns in the model bench, a gap not yet traced
(signoff/pending, relock-first-error). relock_us is 4.009 us (row
relock_transistors, at most 5 us, doc/datasheet.rst section 7.2).

7 Limits of These Results
-------------------------

The loop runs on schematics with estimated wire loads, and an extracted ring
is expected to run at 0.45 to 0.8 of its schematic frequency. Band and control
voltage are preset by the bench, and the logic starts from preset registers,
so the band search and the calibration are not run on transistors. The
settling and step figures come from the fitted oscillator, whose transistor
counterpart is checked over ten cycles only. The on-time balance code assumes
that the PFD delays UP and DN alike. Device noise is not simulated in these
runs, and the jitter estimate comes from the linear budget of doc/jitter.rst.
