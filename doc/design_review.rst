.. ---------------------------------------------------------------------------
.. design_review.rst : findings against the plan and their coverage
.. ---------------------------------------------------------------------------

Design Review
=============

1 Findings
----------

The plan was broken against concrete cases before design work started, and
again later by a second reading of the plan and the specification. Each finding
below gives the failing case, its severity, the fix that was taken and the test
or run that shows it. A finding whose test belongs to a part that is not built
yet (the loop model, the logic, the standby bench) names that part, and the
part stands in signoff/pending until it exists.

The first review's findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Bandwidth row read as crossover. With Kvco 420 MHz/V, N 12.8 and
       Icp times R1 5 % high the closed-loop bandwidth reached 1.87 MHz and
       the margin 53.7 degrees once the PFD's half-period delay was counted.
     - Serious
     - K' set by a resistor ratio, Icp 16 uA, R3 5 kOhm, crossover 0.48 MHz.
     - Model bench, bandwidth_mhz and phase_margin_deg at 640, 720 and
       800 MHz at every corner, worst printed, and tests/test_loop_linear.py
       (a hand-worked loop with the delay and C3).
   * - R2
     - A self-biased generator gives Icp times R1 from 0.745 to 1.40 times
       nominal, and the slow corner's margin falls to 51 degrees.
     - Serious
     - Bandgap on the kit's PNP, currents as the bandgap voltage over
       res_high_po matched to R1 and to the ring transconductor.
     - Bias bench, icp_r1_v and kprime_current_per_v at every corner and both
       temperature ends (0.1331 to 0.1350 V, 0.656 to 0.685 per volt), and
       kprime_per_v of the vco bench. The model bench measures both again
       at each corner (icp_r1_v, kprime_per_v).
   * - R3
     - A band chosen at -40 C put vctrl at 1.33 V by 125 C.
     - Serious
     - Tuning of 40 % or more per band, band steps of 2 % at most, drift of
       10 % at most, 512-cycle counts, nearer of the final two bands.
     - vco bench, step_max_pct and the range rows at every corner and
       temperature. Model bench, ramp_unlocks and ramp_headroom_mv at 640
       and 800 MHz in both directions.
   * - R4
     - With ratios under 16 the fourth 2/3 cell kept running and entered a
       ratio of 16 or more at an arbitrary phase, giving 8 in place of 16 on
       31 % of such steps.
     - Serious
     - The fourth cell is held in reset while unused and released at the
       start of the period that needs it.
     - divider bench (row divider_count), every step 15 to 16 and back and
       every ratio 9 to 20, counting input edges; fault
       divider_late_release. The loop bench's ten cycles on transistors
       print transistor_count_errors (row loop_transistor_count).
   * - R5
     - Standby left the divider and PFD in an unknown state, and the loop
       restarted with up to 18 ns of error.
     - Serious
     - Divider, retiming flip-flop and PFD held in reset in standby and
       released on one ref_clk edge.
     - The pfd and divider cells have their rst inputs now. relock_us from
       the model is the model bench's relock_us. The standby bench on
       transistors is not built (signoff/pending).
   * - R6
     - The standby bench would take 65 minutes at the fine step.
     - Serious
     - Standby runs as its own coarse transient, and the relock transient
       starts from its final node voltages.
     - Standby bench CPU time. Not built: standby bench.
   * - R7
     - The chop and votes of the calibration cancelled nothing, and the
       modulator's ripple on the averages exceeded a 1 % mismatch.
     - Moderate
     - Settle 8 tau after each chop change, one successive approximation in
       each chop state, mean code kept, decisions 4 cycles apart.
     - Logic bench with a path offset and the modulator running (case
       path_offset). The loop bench shows the front end's sign in lock.
   * - R8
     - The static phase error budget left out the fractional on-time, and
       the loop bench preset the trim from the pump bench.
     - Moderate
     - 1 % after trim at 0.8 ns in the budget, PFD path asymmetry held to
       10 ps, trim preset from the model's calibration run.
     - static_phase_error at every corner. The trim preset comes from the
       loop bench's own pump run until the model exists, and the bench
       prints it (preset_trim).
   * - R9
     - The fractional spur figure could not see in-band spurs.
     - Moderate
     - frac_spur_dbc covers fractions whose first spur lies between 50 kHz
       and 1 MHz, with the mismatch at plus and minus 2 %.
     - The model's own test with a planted 10 % mismatch
       (tests/test_model_runs.py), which checks that the spur rises by
       10 dB or more (model-r9-level in signoff/pending).
   * - R10
     - relock_us had no definition that could fail.
     - Moderate
     - relock_us uses the lock_time_us criterion from standby exit.
     - The model's own test with the pump left disabled
       (tests/test_model_runs.py), relock_us infinite.

The second reading's cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A 5-bit bank in steps of 2 % spans 1.62 at most, while centring 640 and
       800 MHz near 0.85 V at the slow and fast corners needs band centres
       from about 484 to 1021 MHz at typical, a ratio of 2.1.
     - Serious
     - 6-bit band bank (band5 to band0).
     - vco bench range rows at every corner and temperature. The ramps at
       640 and 800 MHz belong to the model.
   * - S2
     - A ratio written after start-up keeps the old band, so a step from
       640 to 800 MHz needs vctrl beyond 1.3 V.
     - Serious
     - INT and FRAC take effect together through one commit, which clears
       locked and reruns the band search.
     - Logic bench case retune, 640 to 800 MHz and back.
   * - S3
     - Trim tracking has a dead zone as wide as the averaging paths' offset.
     - Moderate
     - cal_filter's zero input feeds both averages from UP during the
       comparator's auto-zero, so the path offset is stored with the
       comparator's own.
     - cal bench (auto-zero with zero high). The temperature-ramp case with a
       path offset is the logic bench's case ramp.
   * - S4
     - The jitter budget leaves out the bandgap noise that modulates the ring
       current.
     - Moderate
     - Bias output noise target of 0.12 ppm/rtHz, measured on ibias_vco.
     - bias_noise bench, and the jitter budget's source on ibias_vco
       (5.6 ps at typical, doc/jitter.rst).
   * - S5
     - At ratio 14.5 the modulator repeats every four cycles and its 12.5 MHz
       tone can exceed -35 dBc at the spread's edge.
     - Moderate
     - The first accumulator restarts at one LSB.
     - tests/test_mash.py (fractions 1/4, 1/2 and 3/4 give no repeating
       sequence). frac_spur_dbc of the model bench covers those fractions.

Simulation of the first closed loop changed the plan once more. The case is
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - In fractional lock the difference of the two averages wanders by about
       1 mV over microseconds with the loop's phase, so decisions four
       reference cycles apart are strongly correlated and 16 of them act as
       a few.
     - Moderate
     - Decisions at least 25 reference cycles (0.5 us) apart.
     - The loop bench's calibration runs (row calibration_sign) use this
       spacing, and so does the logic (CAL_SPACING of rtl/trim_cal.sv),
       whose calibration cases run in the logic bench.

The review of the first closed loop gave the cases listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - .ci/run took 3697 s on a clean clone with half of the specification
       built. Each corner's loop bench spent about 19 minutes on oscillator
       points run one after another, and the divider fault reran the whole
       divider bench at three corners (881 s).
     - Serious
     - Oscillator points of the loop bench swept by alter in up to three
       decks side by side, presets interpolated and only the final point
       confirmed, fitted-oscillator runs at a 250 ps largest step;
       calibration runs started in lock by .ic (12 us in place of 16).
       The vco bench steps the band codes inside one transient for each
       control voltage. The divider fault is aimed at the short
       divider_step bench. The model bench makes its block runs as
       sweeps. The loop bench starts its presets from the model flow's
       ring table (6 oscillator runs a corner in place of 12). ngspice's
       bypass was tried and rejected, because it moved the static error
       by 10 ps.
     - doc/ci_time.rst, from the clean run named there. At typical,
       outside CI, the loop bench went from 54.1 to 39.1 minutes of wall
       time (88.6 to 101.5 CPU minutes, with six calibration runs in
       place of two), the vco bench from 6.3 to 3.5 CPU minutes a point,
       and the divider fault from 12.6 to 2.7 CPU minutes a corner. The
       clean CI run of d34ac02, with every corner's calibration runs and
       the loop filter fault, took 81 minutes and 540 CPU minutes, and is
       bound by CPU. What stays above the aim is listed (ci-time).
   * - C2
     - The pump's own charge a cycle (+0.28 fC at fast) moves the code that
       the calibration ends on 5 to 7 codes away from the DC balance, so the
       calibration runs at plus and minus 4 codes mixed that offset with the
       front end's resolution, and a model pump of currents alone converged
       elsewhere.
     - Serious
     - The pump's dump buffer is cascoded on both halves, and 75 fF and
       90 fF MIM capacitors on pout and nout balance the steering gates'
       charge. The pulse bench gives -0.030, -0.030 and +0.024 fC (0.34,
       0.40 and 0.24 % of Icp at 0.55 ns) at typical, slow and fast. The
       model's pump carries the net charge measured at each corner with
       the top level's loads.
     - pump_pulse bench at every corner; pump_mismatch still holds (0.413
       % worst). The model bench prints cal_code, cal_residual_ps and
       cal_mismatch_pct, and frac_spur_dbc at the calibration's mismatch
       and at plus and minus 2 %. The loop bench finds the on-time
       balance code and the wrong decisions at plus and minus 1, 2 and 4
       codes about it (runs cal_*). The range ends stay listed
       (chargepump-range-ends).
   * - C3
     - The loop bench preset the trim code of least DC mismatch, while
       static_phase_error is specified with the calibration's result.
     - Moderate
     - The loop bench runs the model bench's block runs and the model's
       calibration first at the same corner (benches/model.py,
       step_flow), presets the code that the calibration logic ends on in
       the model, prints it (preset_trim) and names its source.
     - Loop bench at every corner, figures preset_trim and
       model_cal_code.
   * - C4
     - The ring's wire loads (4 fF between stages, 8 fF on the return) were
       not based on a floorplan, and the slow corner's top at -40 C is 15 %
       above 800 MHz.
     - Moderate
     - A floorplan of the three stages and the 6-bit bank
       (doc/blocks/vco.rst section 1.6) gives about 6 fF between stages
       and 11 fF on the return. With the loads doubled the top at slow
       and -40 C is 899 MHz.
     - make vco-wire, outside CI. The ring needs about 11 % more top
       before it is drawn, listed as vco-ring-margin.
   * - C5
     - The limits of the drawn pump were locked but not copied.
     - Minor
     - signoff/chargepump.limits.toml copied unchanged.
     - signoff lock, in every run. signoff/chargepump.toml includes the
       locked file and ends SIGNOFF PASS in the clean CI run of c0540ba.
   * - C6
     - The ring starts 12.6 to 16.3 ns after its enable, so releasing ring,
       divider and PFD on one reference edge gives a first phase error of
       up to 18 ns and a relock of about 5.4 us at slow.
     - Serious
     - The sequencer enables the ring and the pump 3 reference cycles (60
       ns) before the release. div_rst falls on a rising reference edge
       and the divider retimes its own release to the ring with three
       flip-flops and a clock gate on its first cell, so the cells leave
       reset while their clock is stopped; pfd_rst falls on the next
       falling edge. The modulator keeps
       its state. The model ring starts ring_start_s after its enable.
     - Logic bench case standby (first phase error 1.58 ns, relock 1.59
       us, no lost_lock), model bench relock_us at every corner,
       divider_release bench (met at typical, slow and fast). The standby bench on transistors is listed (standby-
       bench) with the exit order it must follow.
   * - C7
     - The pump's switching transient leaves 21 uV peak to peak at vctrl
       each cycle at fast, about -38 to -32 dBc of reference spur, which a
       model pump of currents alone does not show.
     - Serious
     - A transistor run of bias, PFD, pump, filter and the
       transconductor's load in lock (benches/refspur.py), at the phase
       of zero net charge, gives the 50 MHz component of vctrl. The
       review's estimate of -38 to -32 dBc does not follow from 21 uV
       peak to peak and 380 MHz/V, which give about -82 dBc, so C3 is
       unchanged.
     - Model bench, reference_spur from the lock-state run (-117.4,
       -121.2 and -117.7 dBc in the model bench's runs at typical, slow
       and fast), with the period's waveform carried into the model as
       spur_wave_v.
   * - C8
     - A ratio step in lock needs a commit, which reruns the band search, so
       it is not a legal frequency step.
     - Moderate
     - The frequency step is a step of the reference period from 20 ns to
       20 times 14.4/14.5 ns after 50 cycles in lock, in the model
       (scenario ref_step) and in the fitted-oscillator deck (run
       loop_step). The logic keeps the commit.
     - Loop bench, frequency_step_error_pct at every corner. Logic bench
       case retune (640 to 800 MHz and back).

The review of the logic, the model and the drawn pump, made before the ring's
noise is fixed, gave the cases listed in the table below. A case marked open
has its test still to be made, and its figure or part stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The ring's tail current carries the flicker noise of vco_vi's
       diodes, mirrored 1:42 into the tails. The jitter budget gives 111.8,
       106.0 and 113.8 ps at typical, slow and fast against 45, 111.4 ps of
       it from the tail current (0.86 ppm/rtHz at 100 kHz).
     - Serious
     - Closed. vco_vi copies the bias current 1:8 into diodes of 16 times
       the area at L 2 to 6 um, the tails are at L 1 um and mirror about
       1:4 and 1:8, and the transconductor runs at eight times the current
       (doc/notes/ring_current_flicker.rst section 4). The relative noise
       of the tail current falls by 11.4 dB or more from 100 kHz to 2 MHz
       at five corner points, and the jitter row is met at 22.5, 24.5 and
       21.6 ps. No filtered part was used (E2).
     - benches/tail_noise.py (``make tail-noise``) against the cell of
       70c44d1, and the model bench's jitter row at three corners
       (doc/jitter.rst section 4).
   * - E2
     - A filtered bias node empties in standby when vco_en clamps the tail
       gates, and at cold start the band search would begin on a node
       partly charged.
     - Serious
     - Closed without a filtered node. E1 was met by area, current and
       length alone, and a filter on vbn or vbp would put a pole inside
       the loop, because the tuning path passes through the same nodes. So
       no node has to be held in standby, and en still clamps vbn and vbp.
       en also opens switches at the supply ends of the transconductor's
       degeneration chains, which drew 354 uA with vctrl held; the standby
       supply is 75.6 uA at e69e2c0, against 445 uA at baf712e.
       The ring starts from en in 12.9 to 23.1 ns at slow and fast, -40
       and 125 C, inside the sequencer's ring lead of three reference
       cycles.
     - vco_quick's start_en_ns and restart_en_ns at slow and fast, -40 and
       125 C (doc/blocks/vco.rst section 3.4); the standby bench's
       relock_transistors row.
   * - E3
     - The bandwidth spans 0.664 to 0.869 MHz over the corners, so a
       larger Icp or K' brings the top corner past 1.2 MHz and the third
       pole nearer the crossover.
     - Moderate
     - Closed. K' was set by a sixth resistor unit in the transconductor's
       NMOS half (0.519 per volt at typical), and Icp kept at 16 uA. The
       bandwidth spans 0.756 to 0.976 MHz over the three corners and
       ratios, the phase margin is 62.9 degrees or more, and R3 and C3
       keep the third pole at 15.9 MHz.
     - The bandwidth and phase-margin rows of the model bench at three
       corners (doc/jitter.rst section 4).
   * - E4
     - The model's first phase error after standby is 0.20 ns and the
       transistor run's 6.4 ns (standby bench at cce8096), so the model's
       relock starts from a cleaner exit than the circuit makes.
     - Serious
     - Mended in part. The divider's first edge follows the fourth ring
       edge after the release; the model now carries that latency, and the
       logic takes RELEASE_LATE = 3 ring edges off the first period
       (doc/notes/relock_first_error.rst). In the clean CI run of baf712e
       the transistor run gives 2.70 ns (relock_check) and 3.22 ns
       (relock_settle) and relock_us 4.31 us, the model 1.33, -0.03 and
       1.70 ns and 3.27, 1.13 and 3.25 us at typical, slow and fast. Both
       relock rows are met; the first errors do not yet agree within 20 %.
       At e69e2c0: 2.24 and 2.67 ns and 4.01 us on transistors, 0.59, 0.70
       and 0.47 ns and 1.59, 1.77 and 1.55 us in the model.
     - Both print the first phase error after release and relock_us
       (listed, relock-first-error).
   * - E5
     - The PFD's reset (151 to 257 ps) is shorter than the settling of the
       switches' cascode drains, so the pump's net charge may not be linear
       in the phase offset near zero, where the modulator swings the phase.
     - Serious
     - Open. The net charge a cycle against the UP-DN offset from -4 to
       +4 ns at three corners on the extracted pump with the real PFD,
       carried into the model's pump; a longer reset where it folds noise
       past its budget. An offset current is not a fix, because the
       calibration balances on-times.
     - The curve's figures, fractional_spur and jitter with it.
   * - E6
     - The closed-loop calibration runs take about a quarter of CI's CPU
       time, while the specification runs calibration in the model.
     - Serious
     - Open. calibration_sign from a lock-state run of PFD, pump, filter
       and the calibration front end, with the modulator's phase sequence
       replayed; one closed-loop calibration run at typical outside CI.
     - calibration_sign at three corners, and doc/ci_time.rst from a clean
       run (listed, ci-time).
   * - E7
     - The logic bench never reads the model's violation count, so a
       vctrl past a rail inside a logic case passes.
     - Serious
     - Closed. Each logic case prints the model's assertion count and
       fails on any (benches/logic_tb.sv, benches/logic.py). The model and
       loop benches run the model through model/run.py, which refuses a
       run with any; the standby bench does not run the model.
     - tests/faults/preset_before_bias.patch closes the preset switch in
       BIAS; every case then passes its own checks and fails on the
       model's assertion (fault of signoff/pll.toml).
   * - E8
     - The model's pump range check compares the table with itself, and a
       vcp that leaves the table is held silently.
     - Moderate
     - Closed. With the pump on, the table's sink current at the code in
       use must lie within 1 +- (0.12 + 0.02) of the source at that vcp,
       and vcp within 0.35 V and vdd less 0.35 V (model/pump.sv).
     - tests/test_model_runs.py: a sink table 25 % high, and a loop started
       at vctrl 1.55 V, each fail with their own assertion.
   * - E9
     - Standby asked in BIAS, PRESET or SEARCH passes SLEEP_IN, which
       enables the ring and the pump for a cycle, and LOCK_WAIT has no way
       out after a loss of lock that drift past the band's headroom causes.
     - Moderate
     - Closed. BIAS, PRESET and SEARCH go straight to SLEEP; LOCK_WAIT
       returns to PRESET after LOCK_TIMEOUT (2000) cycles, clearing
       search_done and the band's readiness (rtl/pll_sequencer.sv).
     - Logic-bench cases standby_open and lock_timeout
       (doc/blocks/logic.rst section 6).
   * - E10
     - The modulator's three accumulators chained in one fdiv cycle, about
       10 ns at slow against an fdiv period near 7.4 ns.
     - Serious
     - The modulator is pipelined (rtl/mash111.sv), fdiv is constrained at
       6.131 ns (the ring's top of 1468.0 MHz over 9) and the two clocks
       are asynchronous groups (doc/blocks/logic.rst section 8).
     - The flow bench's rows setup_slow, hold_slow, setup_fast and
       hold_fast (met in the clean CI run of 583ac24), and the modulator's
       unit tests (tests/test_mash.py).
   * - E11
     - The pump's layout script has grown its own router, shape store and
       spacing check (1892 lines).
     - Moderate
     - Open. One set of drawing primitives, each group a placement list,
       fixed tracks chosen by hand, with Magic's DRC and netgen's LVS as
       the only checks.
     - The drawn pump's configuration unchanged (DRC, LVS,
       pump_mismatch_drawn, the layout fault) and its wiring capacitance
       within 20 % of 1973 fF.
   * - E12
     - doc/corners.rst holds divider and pump rows from older trees, and
       the loop filter's crossings never ran.
     - Moderate
     - Open. make corners again on the current tree, the pump on its
       extracted layout with mismatch, the filter with its passives'
       settings.
     - doc/corners.rst from that run.
   * - E13
     - The documents gave reference_spur, fractional_spur and the standby
       current wider than their runs, and the met jitter as missed.
     - Moderate
     - Closed. Each figure names its run's conditions.
     - Documents only: README, datasheet sections 6.5, 7.2 and 8,
       doc/pll.rst section 6.
