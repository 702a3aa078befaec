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
the modulator from rtl/mash111.sv through d_cosim, and presets the loop from
its own block runs at the corner. A binary search over the band code at
0.85 V, and then a secant search on vctrl, find the band and control voltage
for 720 MHz in a deck of bias, ring, divider and output buffer. The pump is
run at that control voltage for every trim code, and the code of least
mismatch is preset. The bias block's operating point is given to every loop
deck as .nodeset, and vref in each loop run must stay within 2 % of it.

A closed loop with every block on transistors runs at about 0.8 s of CPU per
nanosecond, so the 7 us that settling needs would take about 1.5 hours at a
corner (doc/notes/loop_cpu_time.rst). The bench therefore makes its figures
in the following runs, and each figure names its run.

- loop_settle runs the loop for 7 us from a 2 ns phase error at ratio 14.4.
  Bias, PFD, pump, filter, preset switch and the calibration front end are on
  transistors. The ring, divider and output buffer are replaced by an
  oscillator fitted to this corner's block runs (vctrl within 0.1 V of the
  preset) and a counter with the divider's ratio timing. It gives
  lock_time_us and static_phase_error_ps.
- loop_check runs ten reference cycles with every block on transistors,
  started in lock with 0.5 ns of phase error. It gives the count of input
  edges in every divider period (transistor_count_errors), the sign of each
  cycle's vcp step against the phase error where that exceeds 100 ps
  (transistor_correction_ok), and the supply power (power_mw).
- cal_plus and cal_minus run the settling configuration in lock with the trim
  4 codes above and 4 codes below its balance. Both averages take UP and the
  comparator is auto-zeroed for 5 us, the averages settle for 3 us, and 16
  decisions follow 25 reference cycles apart. cal_sign_ok is 1 when the
  decisions show the sign of the mismatch in both runs.

The phase error of a cycle is the fb edge less the reference edge, less the
modulator's own phase, which is the running sum of the ratio's departure from
14.4 in oscillator periods. lock_time_us is the time after which the mean over
8 cycles stays within 100 ps of the mean of the last 128 cycles.
static_phase_error_ps is the magnitude of that final mean.

4 Results
---------

The figures of ``signoff sim signoff/pll.toml loop --corner CORNER`` are given
in the table below. They come from the schematic with estimated wire loads.

=============================  =======  =======  =======  =======  =============
Figure                         Typical  Slow     Fast     Limit    Run
=============================  =======  =======  =======  =======  =============
preset_band                    23       7        51                block runs
preset_vctrl_v                 0.8451   0.8583   0.8458            block runs
preset_trim                    32       32       32                pump_balance
lock_time_us                   2.20     2.54     1.50     10       loop_settle
static_phase_error_ps          6.75     9.05     11.24    40       loop_settle
transistor_count_errors        0        0        0        0        loop_check
transistor_correction_ok       1        1        1        1        loop_check
power_mw                       5.99     5.07     7.15     20       loop_check
cal_ones_trim_plus             0        0        6                 cal_plus
cal_ones_trim_minus            16       13       14                cal_minus
cal_sign_ok                    1        1        1        1        both
bench_wall_s                   1974     2109     2562              whole bench
=============================  =======  =======  =======  =======  =============

The power row of the specification holds at typical only, and the other
corners are given for reference. The slow and fast columns ran together as
``signoff sim signoff/pll.toml loop --corner slow,fast``, and the typical
column on its own, each on a machine shared with other simulations. At fast
the run with the trim 4 codes above balance gave 6 ones in 16 decisions,
which still shows the sign but with less margin than the other corners. The
difference of the two averages wanders with the loop's phase by about as much
as the signal of 4 trim codes there.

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

6 Limits of These Results
-------------------------

The loop runs on schematics with estimated wire loads, and an extracted ring
is expected to run at 0.45 to 0.8 of its schematic frequency. Band, trim and
control voltage are preset by the bench, because the logic is not built yet,
and the trim preset comes from the bench's own pump run, not from a
calibration run of the model. The settling figures come from the fitted
oscillator, whose transistor counterpart is checked over ten cycles only.
Device noise is not simulated, so no jitter figure is given here.
