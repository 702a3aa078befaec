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

=======  ==============================================================  ===========
Attempt  Design                                                          setup_slow
=======  ==============================================================  ===========
1        the ratio less 3 subtracted after the modulator's register      -0.871 ns
2        the shortened ratio registered beside it (late_q) and a         -0.225 ns
         select at the output, the select from a flop set by the
         divider's first edge
3a       as 2, the flop (first_period) set asynchronously by div_rst     -0.899 ns
3b       as 3a, the modulator's 16-bit adders kept as Kogge-Stone        -0.114 ns
         trees (SYNTH_WRAPPED_ADDERS, flow/config.mk); the worst
         path was the set flop's clock to the ratio port
3c       as 3b, the select from first_seen, a flop cleared by            +0.072 ns
         div_rst, whose clock to output is faster than the set
         flop's
=======  ==============================================================  ===========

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
The clean CI run of baf712e (the mend, on a fresh clone) gave the figures
below. The transistor runs are those of the standby bench at typical
(relock_settle on the fitted oscillator, relock_check on transistors, schematic
with the extracted pump), the model's those of the model bench.

==========================  ==========  ===========  ==========
Figure                      Before      baf712e      Run
==========================  ==========  ===========  ==========
relock_check first error    6.62 ns     2.70 ns      standby
relock_settle first error   6.40 ns     3.22 ns      standby
relock_us, transistors      4.79 us     4.31 us      standby
model first error, typical  0.20 ns     1.33 ns      model
model first error, slow                 -0.03 ns     model
model first error, fast                 1.70 ns      model
model relock_us             2.97-3.27   3.27, 1.13,  model
                            us          3.25 us
==========================  ==========  ===========  ==========

The first error on transistors fell by 3.2 to 3.9 ns, a little less than the
three ring periods (4.2 ns) taken off, and relock_us by 0.48 us; both relock
rows are met. The first errors do not agree within 20 %: the transistor runs
give 2.0 to 2.4 times the model's. What is left, 1.4 to 1.9 ns, is one to one
and a half ring periods. Two terms of the release are of the same size in both
runs: the ring edges from the release to edge 0 (check_ring_edges_to_fb 4,
divider_release_edges 4 at typical) and the divider's delay (0.59 ns in the
model's block run, 0.56 ns as fb_delay in relock_check). The ring's start from
en is not: 15.07 ns in the model's block run, 11.52 ns in relock_check. The
ring runs for 60 ns before the release, so its start sets the place of its
first edge after t0 within a period. The model's relock with only
ring_start_s changed (``python3 -m model.run PARAMS relock`` on the typical
parameters of that run) gives:

==================  ===========  ==========
ring_start_s (ns)   First error  relock_us
==================  ===========  ==========
11.52               0.56 ns      1.59 us
12.50               1.54 ns      3.37 us
13.00               0.65 ns      1.61 us
13.50               1.15 ns      3.13 us
14.16               1.81 ns      3.53 us
14.50               0.76 ns      2.53 us
15.00               1.26 ns      3.21 us
15.07               1.33 ns      3.27 us
==================  ===========  ==========

The clean CI run of e69e2c0, whose vco_vi opens its degeneration chains in
standby (doc/blocks/vco.rst section 1.5), gave 2.24 ns in relock_check, 2.67 ns
in relock_settle and relock_us 4.01 us on transistors, and 0.59, 0.70 and 0.47
ns with relock_us 1.59, 1.77 and 1.55 us in the model at typical, slow and
fast. The ring's start from en was 12.93 ns in relock_check and 17.10 ns in the
model's block run at typical. The model's first error and relock moved with
the start, as the table above gives, and the transistors' by 0.46 ns.

The first error swings by 1.25 ns with the ring's start, a ring period, and
relock_us with it by 2 us, so the ring's phase at the release is a term of
both figures as large as the gap. With the transistor run's 11.52 ns the
model gives 0.56 ns, further from the transistors' 2.70 ns, so the start alone
does not explain the gap, which is not yet traced. The relock rows are judged
on one phase of the ring each; a relock at the worst phase would take about
2 us more in the model (3.53 us at typical).
At slow the divider run gives 3 release edges,
so there the shortened first period lands one ring period early.
