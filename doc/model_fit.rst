.. ---------------------------------------------------------------------------
.. model_fit.rst : loop model parameters from block runs
.. ---------------------------------------------------------------------------

Model Parameters from Block Runs
================================

1 Design
--------

Every number of the loop model comes from transistor runs of the blocks at the
corner being judged, made in the same bench run through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. benches/blockruns.py builds the decks and reads their
results, and benches/model.py writes them to model.params in the run folder,
runs the linear loop, the jitter budget and the model scenarios, and prints the
model figures. Nothing is cached, and no result is read from another bench.

The block runs are sweeps inside a few decks, one ngspice process a deck and at
most three at once. The decks are listed in the table below.

=================  ==========================================================  ===========
Deck               Contents                                                    Analyses
=================  ==========================================================  ===========
ring_T             bias, ring, first divider cell and outbuf into 200 fF       transient
                   (the vco bench's loads), at the corner's temperature and
                   at -40 and 125 C
pump_dc            bias, pump, preset switch into 160 pF, two loop filters     op, ac, dc, transient
pulse              PFD, pump at code 32, filter and preset switch, inputs      transient
                   aligned at the PFD
divider_delay      divider at ratio 9 clocked at 720 MHz, outbuf and fb loads  transient
cal_front          calibration filter and comparator with the bias block       op, ac, noise, transient
refspur            PFD, pump, filter and their top-level buffers in lock       transient
                   (benches/refspur.py)
=================  ==========================================================  ===========

The pump's DC currents come from an ideal copy of the bias block's current at
the same corner, with the bias block then disabled. With the bias block in the
circuit every DC point needed gmin stepping, about 0.3 s each.

2 Ring Table
------------

Each ring run starts from the operating point with the control voltage held at
the transconductor's gate and the band bits stepped through kit-buffer
resistances, so one transient measures several bands. A band change settles
within two periods, and a change of control voltage takes over 30 ns, so each
control voltage gets its own transient. The first band of a run is measured
after 12 ns, every later one after three periods, each over whole pairs of
periods because alternate periods differ slightly.

The period is fitted as

  T(band, v) = T0(v) (1 + W(v) g(band / 63)),   g(s) = a s + (1 - a) s^2

where T0 is band 0, W is band 63 over band 0 less one, and a comes from band 0,
the six single bits and band 63 at 0.85 V and the corner's temperature. The
bank is binary, so band / 63 is its switched share of capacitance, but the
period grows faster than that share (a = 0.82 at typical). A sum of single-bit
periods missed band 28 by 2.5 %. ln T0 and W are natural cubic splines over
0.4, 0.625, 0.85, 1.075 and 1.3 V at the corner's temperature. At -40 and
125 C only 0.4, 0.85 and 1.3 V are run, and the splines carry the change from
the corner's own fit. The table is written for every band from 0.4 to 1.3 V in
50 mV steps.

Every run also measures one band that the fit does not use, and the largest
difference between fit and measurement is printed as ring_fit_error_pct. A
further run enables the ring through a kit buffer from the operating point with
en low, and gives ring_start_s from en at the buffer input to the first rising
edge at out.

3 Other Parameters
------------------

The other parameters are measured as listed in the table below.

=====================  ===========================================================================
Key                    Measurement
=====================  ===========================================================================
pump_iup_a             UP alone at code 32, DC sweep of vcp from 0.2 to 1.6 V in 0.1 V steps
pump_idn_a             DN alone at code 0 and each single bit over the same sweep, every code as
                       the sum of its bits' steps. Codes 21, 42 and 63 are also run as a check
pump_off_leak_a        Current into vcp at 0.85 V with en low
pump_charge_c          Net charge into the filter over two cycles after one, inputs aligned at the
                       PFD, less Iup t_up - Idn t_dn of the DC table at the measured widths, at
                       the pump's own loads in the top level (43 fF on up and dn)
pfd_reset_s            Mean of the UP and DN widths in the pulse run
pfd_delay_s            Mean delay from ref or fb at the PFD to up or dn at the pump
filter_*               AC admittances as in the loopfilter bench, at 1 MHz, 100 MHz and 1 kHz
divider_delay_s        Rising edge of the divider's input to its output edge, mean of two edges
divider_release_edges  Rising edges of the divider's input from rst's fall, 0.36 ns after an
                       edge, to the first output edge
bias_start_s           en to ibias_cp and vref within 1 % of their operating points
icp_r1_v               The bias block's ibias_cp times filter_r1_ohm
kprime_per_v           (f(0.9 V) - f(0.8 V)) / (0.1 V f(0.85 V)) in the band nearest 720 MHz
spur_kvco_hz_per_v     Slope of the ring table where that band reaches 720 MHz
cal_tau_s              R C of one averaging path from its admittance at 100 kHz, inputs low,
                       loaded by a comparator
cal_offset_s           Half the difference of the path errors in the two chop states after
                       auto-zero, from the mean of each path's driver output (residual_ps of the
                       cal_filter bench), the part that the mean of the two states keeps
cal_sigma_s            sqrt(2 n^2 + 2 kT/C) / (vdd / Tref), with n the comparator's first-stage
                       noise from .noise (10 kHz to 1 GHz, az high) and C from cal_tau_s's run
spur_wave_v            One period of vctrl in lock from benches/refspur.py, at the 720 MHz lock
                       voltage and the code where the calibration balances the on-times
=====================  ===========================================================================

The pump's net charge needs a step of 2 ps. At 5 ps, as in the pump pulse bench,
it came out 12 % low with 10 fF on up and dn, and at 25 ps it was wrong by a
factor of five. A run at 1 ps gives the same charge to 0.1 %.

cal_offset_s leaves out the comparator's residual offset after auto-zero, which
sits behind the chop swap and cancels in the mean of the two chop states, as
does the part of the path error that changes sign with chop. The
front end's resolution on transistors, around the code that the calibration
balances, comes from the loop bench, and cal_sigma_s is an estimate from .noise
because transient runs are noiseless.

4 Results at Typical
--------------------

The parameters at typical are given in the table below. They come from
``python3 benches/model.py --params-only tests/cases/model_typical.params`` on
the schematic with estimated wire loads, which wrote the committed parameter
set of the logic bench. That run used the charge pump with its revised dump
buffer (build/netlist/chargepump.spice as netlisted at 19:27 UTC on the day
of the run), and a later change of any block calls for the same command again.
It was run again after the divider gained its clock gate, and only
divider_delay_s changed, from 410.7 to 591.3 ps.

=====================  ============  =====================  ============
Key                    Value         Key                    Value
=====================  ============  =====================  ============
pfd_reset_s            186.4 ps      ring_start_s           14.5 ns
pfd_delay_s            217.4 ps      divider_delay_s        591.3 ps
pump_iup_a at 0.85 V   16.006 uA     bias_start_s           0.352 us
pump_idn_a[32] 0.85 V  16.004 uA     icp_r1_v               0.1343 V
pump_charge_c          -0.114 fC     kprime_per_v           0.484 /V
pump_off_leak_a        -3.4 pA       spur_kvco_hz_per_v     352.9 MHz/V
filter_r1_ohm          8.396 kOhm    cal_tau_s              1.096 us
filter_c1_f            160.0 pF      cal_offset_s           0.0056 ps
filter_c2_f            4.601 pF      cal_sigma_s            0.67 ps
filter_r3_ohm          5.003 kOhm    band nearest 720 MHz   22 at 0.838 V
filter_c3_f            1.998 pF      ring_fit_error_pct     0.25
=====================  ============  =====================  ============

The ring table agrees with the vco bench (doc/blocks/vco.rst, section 3) to
0.3 % or better at the four figures it prints, as the table below shows.

=========  ==============  ==============  ==============  ==============
Temp       f0 at 0.85 V    f63 at 0.85 V   f_low           f_high
=========  ==============  ==============  ==============  ==============
-40 C      992.3 (991.6)   437.7 (436.9)   336.2 (335.7)   1175.2 (1175.2)
27 C       990.1 (989.4)   451.5 (451.1)   348.2 (348.2)   1169.5 (1169.3)
125 C      948.9 (948.2)   455.0 (453.7)   361.8 (362.5)   1114.9 (1115.0)
=========  ==============  ==============  ==============  ==============

Frequencies are in MHz from the fitted table, with the vco bench's figure in
brackets. The superposition of the DN bits misses codes 21, 42 and 63 by at
most 0.04 %, and the UP current moves by less than 1 ppm between codes 0, 32
and 63.

The pump's own charge is -0.114 fC at typical with the top level's loads on up
and dn (43 fF each), against +0.082 fC in the pump pulse bench with 10 fF and a
5 ps step. Before the dump buffer was revised the same run gave -0.186 fC. The
linear loop (model/loop_linear.py on the same parameters) places the code
where the calibration balances the on-times at 30 at 640 and 720 MHz, with a
mean on-time of 1.0 ns at 720 MHz, and at 27 at 800 MHz, with 0.34 ns,
against the DC balance at code 32.

5 Run Time
----------

The times of ``signoff sim signoff/pll.toml model --corner CORNER`` are given in
the table below, on an 8-core machine shared with other simulations. The block
runs use three ngspice processes at a time, and the lock-state run of
benches/refspur.py runs beside the jitter budget's noise runs. The lock-state
run's CPU time is printed as lock_cpu_s.

=========  ===========  ============  ==============
Corner     CPU (s)      Wall (s)      Lock-state CPU
=========  ===========  ============  ==============
typical    466          284           223
slow       508          325           275
fast       484          284           224
=========  ===========  ============  ==============

The generator run of section 4 took 368 s of CPU and 289 s of wall time
without the noise runs and the model scenarios.

6 Corners
---------

The main parameters at each corner are given in the table below, from
``signoff sim signoff/pll.toml model --corner CORNER`` on the schematic with
estimated wire loads, all with the revised charge pump. The typical run of the
clean CI run of d34ac02 gave the committed set of section 4 to within two
parts per million.

=====================  =========  =========  =========
Key                    Typical    Slow       Fast
=====================  =========  =========  =========
pfd_reset_s            186.4 ps   249.9 ps   140.1 ps
pfd_delay_s            217.4 ps   274.8 ps   169.7 ps
pump_charge_c          -0.114 fC  +0.033 fC  -0.066 fC
ring_start_s           14.5 ns    16.5 ns    13.2 ns
divider_delay_s        591.3 ps   790.6 ps   476.3 ps
kprime_per_v           0.484      0.422      0.538
Band nearest 720 MHz   22         6          50
ring_fit_error_pct     0.25       0.49       0.38
=====================  =========  =========  =========

The divider delays are those of the clean CI run of d34ac02, after the
divider gained its clock gate. The slow corner runs at 125 C and the fast
corner at -40 C, so their tables
hold two temperatures and their fits have eight check points, against eleven at
typical.
