Loop Model
==========

1 Design
--------

The loop model is real-number SystemVerilog run in Verilator with ``--timing``
and a timescale of 1 fs. It holds one module for each analog block (pfd, pump,
loop_filter, ring, divider, cal_path, bias and preset_switch), and pll_plant
connects them with the ports of the analog side of pll_logic. Every number
comes from a parameter file that is read at time 0 (section 3), so that the
same build runs at every corner.

The model is event driven. Nothing runs on a fixed time step, and a process
wakes only at a reference edge, a PFD or pump event, an fdiv edge or a
calibration strobe. The loop filter is solved exactly between events. With
the pump current constant between two events, the state of C1, C2 and C3 moves
along the modes of the symmetric matrix C^-1/2 G C^-1/2, whose eigenvectors are
found once by Jacobi rotations, and every update multiplies each mode by its
own exponential. A floating vcp leaves one mode without decay, which is
integrated as such. The filter publishes vctrl(t) as a constant, a ramp and
three exponentials, valid until its next event. While vctrl slews by more
than a millivolt in a microsecond, the filter adds updates at shorter steps,
down to 1 ns, and otherwise one every microsecond.

The ring integrates its phase in segments that start at every filter update.
Within a segment the frequency is taken as linear in vctrl about its value at
the start, and the filter's closed form is integrated, so that the phase is
exact up to the curvature of the tuning curve over the segment. The frequency
comes from the table of frequency against temperature, band and vctrl, with a
monotone cubic (Fritsch-Carlson) in vctrl and a straight line in temperature,
and straight lines with the end slopes beyond the table. The divider asks the
ring for the phase at which its next edge falls, and the ring solves for that
time by Newton iteration and schedules the edge. Any filter update before it
is reached starts a new segment and a new solution. No edge is made for each
ring cycle.

The divider counts the ratio on its bus in ring cycles, with the decoding of
spice/divider.spice (codes 16 to 31 as they are, codes 8 to 15 and 0 to 7 as
8 plus the three low bits). The ratio is taken as the load register takes it,
four ring periods before the edge that starts the period, and the first period
after reset has the ratio present when div_rst fell. The first fdiv edge after
the release follows the divider_release_edges-th ring edge, as the retimed
release of the transistor divider gives it. fdiv rises divider_delay_s after
the ring edge and stays high for one ring period.

The PFD sets up on a rising ref_clk and dn on a rising fdiv, each
pfd_delay_s after its input, and clears both pfd_reset_s after the later one
is set. pfd_rst high clears both at once and holds them. The pump sources the
UP current and sinks the DN current of its table at the trim code and at vcp.
At the end of every cycle that had both pulses it adds its own net charge
(pump_charge_c) to vcp, so that the calibration balances on-times, not
currents. With en low it passes only pump_off_leak_a and vcp floats.

The reference spur's waveform (spur_wave_v, one 20 ns period of vctrl ripple
from a transistor run of the locked loop) is added, less its mean, to the
vctrl that the ring sees while the pump runs and the PFD is out of reset, timed
from the last rising ref_clk.

The calibration path keeps its two averages in seconds of on-time. Each pulse
adds its own width times (1 - exp(-20 ns / cal_tau_s)), and both averages decay
with cal_tau_s between pulses, as the RC filter does. The paths follow
cal_chop and cal_zero as in doc/blocks/cal.rst, and path_offset_s is added to
path a. The comparator tracks the difference while cal_az is high and holds it
when cal_az falls. At each rising cal_clk it compares the difference less the
stored value, plus cal_offset_s and a Gaussian decision noise of cal_sigma_s,
and drives cal_out 1 ns later. cal_offset_s is placed in front of the swap, so
the chop does not cancel it and the calibration ends on it. The noise comes
from a seeded xorshift generator (seed 1, or +cal_seed), so a run repeats
exactly.

The bias block raises its ready flag bias_start_s after bias_en. Without it
the pump is off, the ring does not start and a closed preset switch is an
error. The ring's first edge follows ring_start_s after both vco_en and the
bias are up. The preset switch ties vctrl to 0.85 V through 3.5 kOhm, the
typical switch and reference follower resistance.

The invariants below are checked throughout every run, and a failure is
counted and printed. run.py refuses the figures of a run with any failure, and
the logic bench fails a case with any.

- With the pump on, the table's sink current at the code in use lies within
  the trim's span of the source at that vcp, 1 plus or minus 0.12, with the
  2 % mismatch limit on top (0.86 to 1.14). A table that is off by a factor
  or has its codes reversed at one end fails it; the sink mismatch that a test
  adds (mismatch_add) is left out, so a planted mismatch is not refused.
- With the pump on, vcp stays within the pump's compliance, 0.35 V to vdd_v
  less 0.35 V, where its currents are within 1 % of nominal and the tables
  hold.
- vctrl stays within 50 mV of the rails (0 V and vdd_v).
- The divider never loads a code under 8.
- The preset switch is never closed while the bias is off.

2 Ports
-------

The ports of pll_plant are listed in the table below. The first group matches
the analog side of pll_logic, and the second group serves the testbenches.

===============  =========  ==================================================
Port             Direction  Function
===============  =========  ==================================================
ref_clk          input      50 MHz reference, rising edge active
bias_en          input      Bias enable, high on
pump_en          input      Charge pump enable, low leaves vcp floating
vco_en           input      Ring enable, high runs the ring
preset_en        input      High ties vctrl to 0.85 V
pfd_rst          input      High holds the PFD in reset
div_rst          input      High holds the divider in reset, fdiv low
out_en           input      Output buffer enable, not modelled
band[5:0]        input      Band code, a higher code is slower
trim[5:0]        input      Sink trim code, a higher code sinks more
ratio[4:0]       input      Divider ratio, 8 to 31
cal_chop         input      Swaps the two averaging paths
cal_zero         input      Feeds both paths from UP
cal_az           input      Comparator auto-zero
cal_clk          input      Comparator strobe, rising edge active
fdiv             output     Divider output
up_mon           output     PFD UP
dn_mon           output     PFD DN
cal_out          output     High when the DN on-time reads longer (chop low)
temp_c           input      Temperature of the ring table, C (real)
path_offset_s    input      On-time offset added to path a, s (real)
mismatch_add     input      Fraction added to the sink current (real)
vctrl_v          output     vctrl at the last filter update, V (real)
phase_error_s    output     fdiv less ref_clk at the PFD in the last cycle (real)
f_ring_hz        output     Ring frequency at the last update (real)
===============  =========  ==================================================

3 Parameters
------------

The file name is given by the plusarg +params. Each line holds one key and one
value in SI units, arrays are written key[i] or key[i][j] from 0, and ``#``
starts a comment. A missing key, a line with more than one value or a value
that is not a number stops the run. The keys that the plant reads are listed
in the table below.

=========================================  ===================================================
Key                                        Use
=========================================  ===================================================
vdd_v, temp_c                              Rail of the invariants, default temperature
pfd_reset_s, pfd_delay_s                   PFD pulse width with aligned inputs, input delay
pump_vcp_v[k], pump_iup_a[k]               UP current against vcp, held beyond the table
pump_idn_a[code][k]                        DN current against trim code and vcp
pump_charge_c                              Net charge a cycle, positive into vcp
pump_off_leak_a                            Current into vcp with en low
filter_c1_f, filter_r1_ohm, filter_c2_f    Loop filter elements
filter_r3_ohm, filter_c3_f
ring_temp_c[t], ring_vctrl_v[k]            Axes of the ring table, ascending
ring_freq_hz[t][band][k]                   Ring frequency, 64 bands
ring_start_s                               vco_en to the first ring edge
divider_delay_s                            Ring edge to fdiv edge
divider_release_edges                      Ring edges from div_rst's fall to the first fdiv edge
bias_start_s                               bias_en to ready
cal_tau_s, cal_offset_s, cal_sigma_s       Averaging time constant, front-end error, noise
spur_wave_v[i]                             vctrl ripple over one period from the ref edge
spur_kvco_hz_per_v                         Gain for the reference spur (read by run.py)
=========================================  ===================================================

4 Testbench
-----------

model/model_tb.sv holds pll_plant, rtl/pll_logic.sv and a preset driver
(model/model_driver.sv), and +mode selects which of the two drives the plant.
In logic mode the testbench writes INT, FRAC and CTRL with a commit, so the
loop starts cold with bias, preset, band search, lock and calibration. In
direct mode the driver holds band, trim and vctrl at preset values with
mash111 running, as the transistor loop bench does, and releases the divider
on a reference edge and the PFD on the falling edge after it. ``make model``
builds it into build/model/obj/Vmodel_tb with ``verilator -j 2``. The
plusargs are listed in the table below.

======================  =====================================================
Plusarg                 Function
======================  =====================================================
+params, +log           Parameter file and log file
+mode                   logic or direct
+int, +frac             Ratio words
+band, +trim, +vctrl0   Presets of direct mode
+release_edge           Reference edge of the release in direct mode (50)
+cal                    Calibration enabled in logic mode (1)
+settle                 Time after lock, or after cal_done, before the next step
+standby                Standby length after settling
+pump_stuck_off         Keeps pump_en low after standby exit
+temp, +temp_stop       Temperature at the start and the end of a ramp
+ramp_rate              Ramp rate, C/s
+step_edge, +step_s     Reference edge made early, and by how much
+period_edge            Reference edge from which the period is +period_new
+mismatch               mismatch_add
+path_offset            path_offset_s
+phase_sample_s         Logs the ring's phase at this step
+log_from, +log_cycles  Start of the edge log, and logging of PFD on-times
+t_end                  Run time after the last step
======================  =====================================================

The log holds the reference and fdiv edges with the ring count of each fdiv
period, phase samples, PFD on-times, trim changes, named events and a closing
summary. During a ramp the testbench keeps the lowest and highest vctrl at
every filter update and counts slips, a reference period (falling edge to
falling edge) holding other than one fdiv edge, and falls of locked.

5 Scenarios and Figures
-----------------------

model/run.py runs the scenarios and returns their figures, and ``python3
model/run.py PARAMS all`` prints the figures of the model bench. The phase
error of a cycle is measured by dhow.loop.phase_errors, and its times by the
reference edges it pairs. The scenarios are listed in the table below.

==========  =======  ========================================================
Scenario    Mode     Run and figures
==========  =======  ========================================================
cold        logic    Cold start at a ratio, lock and calibration times
cal         logic    Cold start at 14.4 and calibration. cal_residual_ps is
                     the mean UP less DN on-time over the 1024 cycles from
                     5 us after cal_done, and cal_code and cal_mismatch_pct
                     (sink less source current) are taken at their end
relock      logic    Lock and calibration at 14.4, 2 us, 100 us of standby,
                     relock_us counted from the fall of standby
ramp        logic    Cold start at -40 or 125 C, ramp across the range at
                     10 C/ms. unlocks counts slips and falls of locked, and
                     headroom_mv is the least distance of vctrl from 0.4 and
                     1.3 V
spur        direct   Fractional spur at one ratio and total sink mismatch
phase_step  direct   Reference edge 500 made 2 ns early, so fb less ref steps
                     by +2 ns, and the phase error series after it
ref_step    direct   Reference period from edge 500 on set to 20 ns x 14.4 /
                     14.5, and the phase error series after it
==========  =======  ========================================================

The figures of the model bench are defined as follows.

- relock_us is the time from standby exit after which every 8-cycle mean of
  the phase error stays within 100 ps of the mean of the last 128 cycles,
  which must itself lie within 100 ps of the mean held before standby. A loop
  that never gets there reads infinity, so a pump left off fails.
- ramp_unlocks is the sum of unlocks over four ramps (up and down, at 12.8
  and 16.0), each after a band search and calibration at its start
  temperature, and ramp_headroom_mv the least headroom of the four.
- frac_spur_dbc is the largest sideband, over the fractions and their first
  eight folded harmonics, of the ring's phase sampled every 5 ns. The
  fractions are 14 + 66, 131, 262, 655 and 1311 / 65536 (first spur at 50 kHz
  to 1 MHz above an integer), 13 + 65405 / 65536 (100 kHz below 14), 14.4 and
  14.25, 14.5 and 14.75. Each runs at the calibration's code, once as it is and
  once each with the total sink mismatch at +2 % and -2 % through
  mismatch_add. The record starts 12 us after the release and lasts eight
  periods of the lowest spur, so a Hann window resolves it to a quarter of its
  offset, and each tone is read at its exact frequency.
- ref_spur_dbc is 20 log10(Kvco A / (2 x 50 MHz)), with A the amplitude of the
  50 MHz component of spur_wave_v and Kvco spur_kvco_hz_per_v.

The preset runs take the band nearest the target at 0.85 V and the control
voltage of the target in that band, both from the ring table at the corner's
temperature. Their trim is the calibration's code.

6 Results at Typical
--------------------

The figures of ``python3 model/run.py tests/cases/model_typical.params all``
are given in the table below. They come from the model on the committed
typical parameter set, which benches/model.py made from schematic block runs,
and its spur_wave_v is the ripple of the pump pulse run, not of the locked
loop.

=====================  ===========  ========================================
Figure                 Value        Run
=====================  ===========  ========================================
relock_us              1.13         relock
ramp_unlocks           0            four ramps
ramp_headroom_mv       403          ramp down at 16.0 (vctrl 0.803 V)
frac_spur_dbc          -49.8        14 + 262 / 65536, -2 %, at 200 kHz
ref_spur_dbc           -97.9        spur_wave_v
cal_code               27           cal
cal_residual_ps        -0.38        cal
cal_mismatch_pct       -1.92        cal
=====================  ===========  ========================================

The calibration ends 1.9 % of Icp below the current balance, because the
pump's own charge of -0.19 fC a cycle is balanced by on-time at a mean on-time
of about 0.6 ns. The spur runs at +2 % and -2 % stay within 1 dB of the
calibration's own. With a planted mismatch of +10 % or -10 % the 200 kHz spur
rises to -36.5 and -35.8 dBc. In the 800 MHz ramps the tracking moves the trim
between 16 and 32 from its start at 27 or 28, towards the on-time balance near
code 16. At a whole ratio the on-time is the reset width alone, about 0.19 ns,
so the same charge needs about 6 % of Icp there.

The whole set took 58 s of CPU and 49 s of wall time with two runs side by
side. Each of the four ramps (16.5 ms of loop time) took 7.1 to 7.4 s, the
three runs at 14.4 took 4.1 to 4.7 s each because their first spur lies at
1.5 kHz and needs 5.3 ms of record, and every other run took under 0.3 s.

7 Limits of the Model
---------------------

Only the ring table follows temp_c. The pump, filter and calibration path keep
the values of the corner's temperature during a ramp. The pump's settling and
its charge on standby exit, the comparator's preamplifier bandwidth, the output
buffer and every noise source are not modelled, so the model gives no jitter
figure. The preset switch resistance and the comparator's 1 ns decision delay
are fixed values. A tuning curve with strong curvature over one segment gives a
phase error of second order in the vctrl change within the segment, which the
slew-dependent filter step keeps near a millivolt.
