.. ---------------------------------------------------------------------------
.. relock_first_error.rst : first phase error after a standby exit
.. ---------------------------------------------------------------------------

First Phase Error after a Standby Exit
======================================

1 Failure
---------

After 100 us of standby, the first phase error at the PFD was 6.40 ns in
relock_settle (fitted oscillator) and 6.62 ns in relock_check (transistors),
a third of a reference period, while the loop model gave 0.20 ns (``signoff
sim signoff/pll.toml standby --corner typical`` at cce8096). relock_us was
4.79 us on transistors against the 5 us limit, and the model's relock at the
three corners was 2.97 to 3.27 us, so the model's relock row was met on an
exit cleaner than the circuit's.

2 Cause
-------

The divider's release is retimed by the ring (doc/notes/
divider_release_retiming.rst). Its cells leave reset on the second ring edge
after div_rst falls and its clock gate opens on the third, so edge 0, its first
output, follows the fourth ring edge. The logic releases the PFD 10 ns after
div_rst, compares edge 1 with the reference edge at t0 + 20 ns, and counted the
period from edge 0. Edge 1 therefore came three ring periods (4.2 ns at 720
MHz) later than a divider counting from the first ring edge would place it,
and with that ring edge's place in its period and the divider's delay the
first error was about 6.5 ns. The loop model's divider started on the first
ring edge after its release, so it lacked the three periods.

3 Fix
-----

The model now carries the divider's release: divider_release_edges, the count
of ring edges from div_rst's fall to the first output, is measured in the
model bench's divider run on transistors (4 at every corner), and the model's
divider gives its first edge after that many ring edges.

With the latency alone in the model, the model's relock grew to 4.6 us at
typical and 5.2 to 5.3 us at the slow corner, against 5 us (``python3 -m model.run PARAMS relock`` on the model bench's
block figures at typical and slow, divider_release_edges 4, logic unchanged), so the circuit itself had to change. The logic now takes the
three late edges off the first period: from div_rst until the first fdiv edge
the ratio bus carries the modulator's ratio less RELEASE_LATE (3), never less
than 8 (doc/blocks/logic.rst section 5). Edge 1 then falls where a divider
counting from the first ring edge would place it, and the release timing, the
PFD and the divider are unchanged.

4 Results
---------

The logic's timing was the hard part. The ratio bus leaves the logic in the
fdiv domain and is timed to the divider's load, one fdiv period at the band
search's top frequency over 9 (doc/blocks/logic.rst), so the select between the
two ratios had to add little to that path. The attempts, each a run of
``signoff sim signoff/pll.toml flow --corner typical`` (setup slack at the slow
corner, on the routed logic):

=======  ==========================================================  ===========
Attempt  Design                                                      setup_slow
=======  ==========================================================  ===========
1        the ratio less 3 subtracted after the modulator's register   -0.871 ns
2        the shortened ratio registered beside it (late_q) and a      -0.225 ns
         select at the output, the select from a flop set by the
         divider's first edge
3a       as 2, the flop (first_period) set asynchronously by div_rst  -0.899 ns
3b       as 3a, the modulator's 16-bit adders kept as Kogge-Stone     -0.114 ns
         trees (SYNTH_WRAPPED_ADDERS, flow/config.mk); the worst
         path was the set flop's clock to the ratio port
3c       as 3b, the select from first_seen, a flop cleared by         +0.072 ns
         div_rst, whose clock to output is faster than the set
         flop's
=======  ==========================================================  ===========

In attempt 3a the flattened netlist's accumulators had come out as ripple
chains of maj3 cells, 5 to 6 ns at slow, which the earlier design had met
only by a small margin; ABC's delay target (-D) did not change them, and
keeping the modules whole (SYNTH_HIERARCHICAL) renamed the cells that the SDC
exceptions name. Attempt 3c meets every timing row of the flow bench: setup
+0.0717 and hold +0.3015 ns at slow, setup +1.5844 and hold +0.1088 ns at fast,
no route violations, 2842 cells and 26922 um2, against 0.1156 ns of setup slack
at slow and about 2800 um2 less area before (flow bench of the clean CI run
that the README names). The worst path at slow is first_seen's clock to
ratio[1].

The model's relock with the mend, from ``python3 -m model.run
tests/cases/model_typical.params relock`` (model, block runs at typical, 4
release edges), is 3.27 us with a first error of 1.33 ns, against 4.6 us with
the latency and no mend. The logic bench passed its 10 cases with the mend.
The first error and relock_us on transistors, and the model's at the three
corners, are those of the clean CI run given in the README.
