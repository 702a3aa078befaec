.. ---------------------------------------------------------------------------
.. ci_over_limit.rst : clean CI run past the 120-minute limit
.. ---------------------------------------------------------------------------

Clean CI Run Past the 120-Minute Limit
======================================

1 Failure
---------

The clean run of ``.ci/run`` at commit 583ac24, the first to hold the flow and
standby benches, took 124 minutes of wall time and 830 CPU minutes on 8 cores,
over the 120-minute limit of CI (doc/ci_time.rst section 8). The clean run of
85c4eed, without those benches, had taken 92 minutes and 582 CPU minutes.

2 Cause
-------

The two new benches add about 66 CPU minutes, but the run grew by 248. The
machine ran at a load of 13 to 15 for most of an hour, and under that load the
same work took far more CPU time than alone: the lock-state ripple run at
typical took 446 CPU seconds in the run and 142 seconds alone. Each loop
bench also ran the model bench's whole flow first, with its lock-state ripple
and noise runs, which no figure of the loop bench reads, so 14 minutes of each
loop bench's critical path and about 43 CPU minutes went to work that the
model bench also did.

3 Fix
-----

The loop bench runs only the model's block runs and calibration
(benches/model.py, step_flow), the lock-state run's two copies run as two
decks side by side, and signoff/chargepump.toml runs beside signoff/pll.toml.
The clean run of 8a3b93b then took 80 minutes and 550 CPU minutes, with every
row's figure unchanged (doc/ci_time.rst section 9). The closed-loop
calibration runs remain the largest part of the loop benches, and the
30-minute aim stays listed in signoff/pending (ci-time).

4 Time-outs at 2943fc3
----------------------

The clean run of 2943fc3, a documents-only commit, failed after 148 minutes:
signoff stopped the model bench at typical after 20 minutes, the divider after
60 and the loop after 120 (doc/ci_time.rst section 12). The cause was the
machine, which ran the same work at about half the speed under the run's load
(the model bench took 20.1 CPU minutes where it took 10.2); what slowed it was
not found. Nothing in the tree was changed for it. The same tree on the same
machine was green in 112 minutes straight after (section 13). The fix that the
margin needs is still the cut of design review E6.
