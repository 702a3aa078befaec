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
       800 MHz at every corner. Not built: model (signoff/pending).
   * - R2
     - A self-biased generator gives Icp times R1 from 0.745 to 1.40 times
       nominal, and the slow corner's margin falls to 51 degrees.
     - Serious
     - Bandgap on the kit's PNP, currents as the bandgap voltage over
       res_high_po matched to R1 and to the ring transconductor.
     - Bias bench, icp_r1_v and kprime_current_per_v at every corner and both
       temperature ends (0.1331 to 0.1350 V, 0.656 to 0.685 per volt), and
       kprime_per_v of the vco bench. The model's use of them is not built
       yet.
   * - R3
     - A band chosen at -40 C put vctrl at 1.33 V by 125 C.
     - Serious
     - Tuning of 40 % or more per band, band steps of 2 % at most, drift of
       10 % at most, 512-cycle counts, nearer of the final two bands.
     - vco bench, step_max_pct and the range rows at every corner and
       temperature. ramp_unlocks and ramp_headroom_mv need the model.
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
       the model and the standby bench are not built.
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
     - Logic bench with a path offset and the modulator running. Not built:
       logic. The loop bench shows the front end's sign in lock.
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
     - The model's own test with a planted 10 % mismatch. Not built: model.
   * - R10
     - relock_us had no definition that could fail.
     - Moderate
     - relock_us uses the lock_time_us criterion from standby exit.
     - The model's own test with the pump left disabled. Not built: model.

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
     - Logic case retuning 640 to 800 MHz and back. Not built: logic.
   * - S3
     - Trim tracking has a dead zone as wide as the averaging paths' offset.
     - Moderate
     - cal_filter's zero input feeds both averages from UP during the
       comparator's auto-zero, so the path offset is stored with the
       comparator's own.
     - cal bench (auto-zero with zero high). The temperature-ramp case with a
       path offset belongs to the logic bench.
   * - S4
     - The jitter budget leaves out the bandgap noise that modulates the ring
       current.
     - Moderate
     - Bias output noise target of 0.12 ppm/rtHz, measured on ibias_vco.
     - bias_noise bench. The budget source belongs to the model.
   * - S5
     - At ratio 14.5 the modulator repeats every four cycles and its 12.5 MHz
       tone can exceed -35 dBc at the spread's edge.
     - Moderate
     - The first accumulator restarts at one LSB.
     - tests/test_mash.py (fractions 1/4, 1/2 and 3/4 give no repeating
       sequence). frac_spur_dbc at those fractions belongs to the model.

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
     - Loop bench runs cal_plus and cal_minus (row calibration_sign) use
       this spacing. The logic's spacing belongs to the logic bench. Not
       built: logic.
