.. ---------------------------------------------------------------------------
.. ci_time.rst : wall and CPU time of the clean CI runs
.. ---------------------------------------------------------------------------

CI Time
=======

Sections 1 to 5 give the clean run at commit 85c4eed, before the flow and
standby benches. Section 7 gives what was measured of those benches, section 8
the clean run at 583ac24 that first held them, which took 124 minutes, and
section 9 the clean run at 8a3b93b, which took 80 minutes after the cuts of
section 8. Sections 10 and 11 give the clean runs at baf712e and e69e2c0, on
the ring of design review E1, which took 115 and 107 minutes. Section 12 gives
the clean run at 2943fc3, which failed on signoff's time-outs after 148
minutes on a machine that did the same work at about half the speed, and
section 13 the latest clean run, at fef7aa8, green in 112 minutes on the same
machine.

1 Run
-----

The figures below come from one clean run of ``.ci/run`` at commit 85c4eed,
on a fresh clone with an empty HOME, on this machine's 8 cores, started at
12:29 UTC on 2026-12-23. No other simulation ran during it. signoff runs its
benches on a pool of workers, and a command bench holds one worker while it
starts up to three ngspice processes of its own, so the machine ran at a load
of 9 to 11 for most of the run. The verdict was SIGNOFF PASS for
signoff/chargepump.toml and SIGNOFF OPEN for signoff/pll.toml: every failure
is on the list of open items. Every bench of signoff/pll.toml simulated the
extracted pump.

2 Benches
---------

The wall time of each bench at each corner is given in the table below, from
the first to the last write in its run folder. The command benches print their
own times (bench_wall_s and bench_cpu_s). signoff's logs give no CPU time for
the deck benches, so their CPU column is taken from the same deck run alone at
typical, as the block datasheets record it.

==================  ===========  ==========  ==========  ====================================
Bench               Corner       Started     Wall min    CPU min
==================  ===========  ==========  ==========  ====================================
vco                 9 points     12:30       3.0 to 3.8  3.5 a point, run alone
pump                48 samples   12:34       0.3 to 1.4  0.6 a sample, run alone
logic               none         12:37       1.1         not printed
model               typical      12:37       9.1         10.0
model               slow         12:37       9.4         9.9
model               fast         12:37       9.5         10.0
divider             each         12:38       21 to 28    16.0 at typical, run beside others
divider_step        each         12:47       4.9 to 5.8  3.2, run beside others
divider_release     each         12:52       3.4 to 6.6  3.4, run beside others
loop                typical      12:37       64.1        111.1
loop                slow         12:37       60.7        117.5
loop                fast         12:37       72.1        141.8
==================  ===========  ==========  ==========  ====================================

The loop bench is the critical path, and the fast corner ended at 13:49. The
three loop benches took 370 of the run's 582 CPU minutes. Each now runs its
calibration runs in two rounds, three at the codes that loop_settle predicts
and then those at 4 codes either side of the balance they measure that the
first round did not hold, five at slow and fast and four at typical, where the
clean run of d34ac02 ran six. The pump's extraction adds about a third to every
transistor run of the loop, so the loop benches still took 29 CPU minutes more
than in that run.

3 Faults
--------

The faults run after the rows, and all three were caught in 682 s: the loop
filter fault by the model bench's phase margin, the divider
fault by the divider_step bench and the logic fault by the logic bench.

4 Verdict of the Run
--------------------

The whole run took 92 minutes of wall time (5518 s) and 582 CPU minutes (579
user and 3 system, from bash's time), of which signoff's spec check of
signoff/pll.toml took 4734 s and its faults 682 s, and
signoff/chargepump.toml about 80 s. The verdict was SIGNOFF OPEN. The spec
check failed only on rows listed in signoff/pending: model_frequency_step
(24.3 % at slow), jitter (113.8 ps at fast), relock_transistors and the five
rows of the logic flow, which are not built yet.

5 Against the Aim
-----------------

The run took 92 minutes against the 30-minute aim and the 40-minute target,
and stays listed in signoff/pending (ci-time). The clean run of d34ac02, with
the pump's schematic, took 81 minutes and 540 CPU minutes. The drawn pump
adds its layout build and signoff/chargepump.toml (about 80 s of wall time)
and the extracted pump in every bench of signoff/pll.toml.

The run is bound by CPU. 582 CPU minutes on 8 cores need 73 minutes even if
every core were busy from the start, and for its last half hour only the
loop benches ran. The cuts made in this
version and those tried are given in the table below.

=======================================  ===============  ==========================================
Change                                   Taken            Effect
=======================================  ===============  ==========================================
Presets from the model's ring table      yes              6 oscillator runs a corner in place of 12
Loop bench listed first                  yes              none seen, signoff still started it 7
                                                          minutes in
ngspice bypass in the fitted-oscillator  no               31 % less CPU, but loop_settle at fast
runs                                                      moved its static error from +4.40 to
                                                          -5.69 ps and its on-time difference from
                                                          +2.65 to -7.81 ps, same deck
1 ns largest step in those runs          no               16 % less CPU, but the calibration runs
                                                          resolve single codes
                                                          (doc/notes/loop_settle_step.rst)
=======================================  ===============  ==========================================

The bypass and step figures come from a 1 us part of the calibration deck
cal_plus1 and the whole loop_settle deck of ``signoff sim signoff/pll.toml
loop --corner fast`` at commit 50370c6, run again by hand in ngspice with the
option changed. The calibration runs are 40 % of the run's CPU. The
remaining cuts that keep every figure are on the loop bench's critical path:
starting loop_settle once its own start run ends, without waiting for the
5-minute start run of loop_check, and starting the presets as soon as the
model flow's ring table is made, beside its lock-state and noise runs. Both
shorten the path by about 5 minutes a corner but not the CPU time, so they help
only while cores are idle.

6 Drawn Charge Pump
-------------------

The drawn pump adds ``make layout`` to the build and ``signoff run
signoff/chargepump.toml`` ahead of signoff/pll.toml. Their times in the clean
CI run of c0540ba, started at 07:35 UTC on 2026-12-23, are given in the table
below. The CPU time of the configuration comes from the same run alone
(``signoff run signoff/chargepump.toml``, 1 min 45 s of wall time).

==================================  ==========  ==========================================
Step                                Wall        CPU
==================================  ==========  ==========================================
Magic layout, extraction, merge     about 10 s  one process at a time
DRC, LVS and wiring extraction      12 s        Magic, KLayout and netgen once each
pump bench, 48 samples              62 s        8.5 minutes for the whole configuration
layout fault (LVS on a copy)        8 s
==================================  ==========  ==========================================

In the clean CI run of dd3e93e signoff/pll.toml first simulated the extracted
pump in every bench. Its loop benches then took 151, 141 and 165 CPU minutes
at typical, slow and fast with six calibration runs each, and it failed
calibration_sign (doc/notes/pump_extracted_calibration.rst). In the clean run
of 85c4eed, with the balance measured from the calibration runs, they took
111, 118 and 142 CPU minutes.

7 Version with the Flow and Standby Benches
-------------------------------------------

A clean run of ``.ci/run`` at commit cce8096, on a fresh clone with an empty
HOME and nothing else running, was started at 02:56 UTC on 2026-12-24 and
stopped at 03:17. By then it had built everything, passed the unit tests,
ended SIGNOFF PASS for signoff/chargepump.toml (its spec check in 165 s) and
run the vco bench's first eight points, which took 13 to 15 minutes of wall
time each against 3.0 to 3.8 minutes in the run of 85c4eed, with the same
decks and cells. It was stopped because at that rate the whole run would have
taken three to four hours.

The machine of that run gives one process the speed of the earlier one but
not eight. One pump sample of that run (typical_sample_1), run again alone,
took 19.9 s of wall time and 36.9 s of CPU time, the 0.6 CPU minutes that
section 2 gives for a sample run alone. Eight samples started together took 64
to 83 s of wall time and 63 to 91 s of CPU time each: each process needed
twice the CPU time for the same work, and the eight ended 83 s after their
start, where eight run one after another would take 160 s. The run's time on this machine therefore says little of its
time on the machine of section 1, and it is not given.

What this version adds was measured bench by bench:

==================  ==========================  ===========================================
Bench               CPU                         Run
==================  ==========================  ===========================================
flow                554 to 679 s                ``signoff sim signoff/pll.toml flow`` at
                                                f923c51, 336 to 426 s of wall time
standby             5542 s (92 minutes)         ``signoff sim signoff/pll.toml standby
                                                --corner typical`` at cce8096, 4012 s of
                                                wall time, beside the model and logic
                                                benches for its first 18 minutes and
                                                three loop benches for its last 40
loop, each corner   one calibration run less    the first calibration round runs 2 codes
                                                where it ran 3 (7e0a306); each such run
                                                took 16 to 23 minutes of wall time in the
                                                loop bench at typical at 4011a0e
==================  ==========================  ===========================================

On the machine of section 1 the standby bench's chain of runs (presets,
entry_start, standby_entry, standby_hold, then the two relock runs side by
side) runs beside the loop benches, whose fast corner took 72 minutes in the
run of 85c4eed, and the run stays bound by CPU. The CI time
stays listed in signoff/pending (ci-time).

8 Clean Run at 583ac24
----------------------

A clean run of ``.ci/run`` at commit 583ac24 (the flow and standby benches of
section 7), on a fresh clone with an empty HOME and nothing else running, was
started at 04:58 UTC on 2026-12-24 on an 8-core machine. It took 7465 s
(124 minutes) of wall time and 830 CPU minutes (823 user and 6.5 system),
which is over the 120-minute limit of CI. Its verdicts were SIGNOFF PASS for
signoff/chargepump.toml and SIGNOFF OPEN for signoff/pll.toml, whose spec check
(6642 s) failed only on model_frequency_step and jitter, both listed in
signoff/pending. The faults were caught in 651 s. Its times by bench are given
in the table below, from the first to the last write in each run folder and,
for the command benches, from what they print (bench_wall_s, bench_cpu_s).

==================  ===========  ===========  ==========  ==========
Bench               Corner       Wall (UTC)   Wall min    CPU min
==================  ===========  ===========  ==========  ==========
vco                 9 points     05:01-05:10  4.4 to 5.6  not printed
pump                48 samples   05:06-05:13  0.5 to 2.5  not printed
logic               none         05:13-05:15  1.9         not printed
flow                none         05:14-05:24  10.1        11.6
model               typical      05:11-05:25  14.3        14.5
model               slow         05:11-05:25  14.5        14.1
model               fast         05:11-05:25  14.1        14.2
standby             typical      05:11-06:12  61.4        54.2
divider             each         05:25-06:20  44 to 55    not printed
divider_step        each         05:26-05:59  9.3-13.3    not printed
divider_release     each         05:59-06:19  6.6 to 9.4  not printed
loop                typical      05:10-06:48  91.1        149.3
loop                slow         05:10-06:42  91.5        143.0
loop                fast         05:11-06:51  100.5       167.2
==================  ===========  ===========  ==========  ==========

signoff ran the vco and pump decks first and started the command benches ten
minutes in. The loop bench at fast was the critical path: its model flow took
14 minutes (7.4 of them the lock-state ripple run), its oscillator runs 21, its
start runs and loop_settle 26, and its two calibration rounds 21 and 18. The
machine ran at a load of 13 to 15 from 05:11 to 06:20, and the same work took
far more CPU time under that load than alone. The lock-state ripple run at
typical took 446 CPU seconds in the model bench and 142 CPU seconds when its
two copies ran alone as two decks side by side, with the same figure
(ref_spur_dbc -96.1741 dBc).

The cuts made after this run, at commit 8a3b93b, are given in the table below.

=========================================  ====================================================
Change                                     Effect, measured
=========================================  ====================================================
Loop bench: the model's block runs and     its model part took 246 CPU seconds at typical
calibration only (benches/model.py,        alone, against 870 for the model bench's whole flow
step_flow), with no lock-state ripple or   in the run; the model's step responses moved by at
noise runs and a zero ripple               most 0.035 ps and its calibration code stayed 32
                                           (doc/pll.rst section 3.4)
Lock-state copies in two decks side by     72 s of wall time in place of 171 s alone, the same
side (benches/refspur.py)                  figures to five digits on the extracted pump
signoff/chargepump.toml beside             about 2.5 minutes off the start
signoff/pll.toml (Makefile)
=========================================  ====================================================

Two more cuts were tried and not taken. A largest step of 25 or 50 ps in the
lock-state run took a half or a third of the CPU time and moved the spur by
0.23 and 0.26 dB on the extracted pump, but 100 ps moved it by 6.6 dB on the
schematic, so the 10 ps step stays. Shorter first calibration runs, measured over 2 us after
their settling in place of the whole 8 us of decisions, would place the
on-time balance 1.1 codes higher at typical (34.65 against 33.54) from the
same waveforms of this run, because the on-time difference is still moving
during the decisions (c45 at typical: 42.1, 46.8 and 57.0 ps over 2, 3 and
8 us), so the calibration runs keep their length.

9 Clean Run at 8a3b93b
----------------------

A clean run of ``.ci/run`` at commit 8a3b93b, with the cuts of section 8, on a
fresh clone with an empty HOME, was started at 07:13 UTC on 2026-12-24 on the
machine of section 8. Short .noise and .op runs of a study, one ngspice
process at a time, ran beside it for its first 22 minutes, and one vco_quick
run of 97 s after them. The run took
4815 s (80 minutes) of wall time and 550 CPU minutes (545 user and 4.5
system). Its verdicts were SIGNOFF OPEN for signoff/pll.toml, whose spec check
(4379 s) failed only on model_frequency_step (24.2 % at slow) and jitter
(113.8 ps at fast), both listed in signoff/pending, with the three faults
caught in 395 s, and SIGNOFF PASS for signoff/chargepump.toml, whose spec check
took 214 s beside it. Every row's figure equals that of the run of 583ac24.
Its times by bench are given in the table below, taken as in section 8.

==================  ===========  ===========  ==========  ==========
Bench               Corner       Wall (UTC)   Wall min    CPU min
==================  ===========  ===========  ==========  ==========
vco                 9 points     07:13-07:23  3.6 to 6.6  not printed
pump                48 samples   07:20-07:25  0.6 to 1.9  not printed
logic               none         07:25-07:27  1.4         not printed
flow                none         07:27-07:39  12.3        9.7
model               typical      07:24-07:34  10.1        10.3
model               slow         07:24-07:34  9.7         9.3
model               fast         07:24-07:34  9.9         10.0
standby             typical      07:24-08:07  42.5        33.9
divider             each         07:34-08:09  27 to 35    not printed
divider_step        each         07:39-07:59  5.3 to 7.9  not printed
divider_release     each         07:59-08:11  5.2 to 5.9  not printed
loop                typical      07:24-08:21  57.5        92.1
loop                slow         07:24-08:19  54.7        86.0
loop                fast         07:24-08:26  62.5        102.1
==================  ===========  ===========  ==========  ==========

The loop bench's model part took 4.1 to 4.5 minutes where it took 14, and the
machine's load fell, so every bench took less CPU time for the same work than
in the run of 583ac24: the three loop benches 280 CPU minutes against 459, the
standby bench 34 against 54. The loop bench at fast stays the critical path,
started ten minutes in, after the vco and pump decks, and its second
calibration round ended at 08:26. The run is within the 120-minute limit, and
still above the 30-minute aim, which stays listed in signoff/pending
(ci-time). Taking the closed-loop calibration runs out of CI (design review
E6) is the next cut.

10 Clean Run at baf712e
-----------------------

A clean run of ``.ci/run`` at commit baf712e (the ring bias of E1 to E3 and
the first-period mend of E4), on a fresh clone with an empty HOME, was started
at 02:13 UTC on 2026-12-25 on an 8-core machine. For its last 35 minutes it
ran beside short runs of a study: four vco_quick runs of about 1 CPU minute
each, two model scenario sets of about 1.2 CPU minutes, one logic bench of 1
CPU minute and the builds of a second worktree. It took 6928 s (115 minutes)
of wall time and 753 CPU minutes (748 user and 5.5 system), under the
120-minute limit. Its verdicts were SIGNOFF OPEN for signoff/pll.toml, whose
spec check (6242 s) failed only on model_frequency_step (26.5 % at slow,
listed in signoff/pending), with its three faults caught in 642 s, and SIGNOFF
PASS for signoff/chargepump.toml. Its times by bench are given in the table
below, taken as in section 8.

==================  ===========  ===========  ==========  ==========
Bench               Corner       Wall (UTC)   Wall min    CPU min
==================  ===========  ===========  ==========  ==========
vco                 9 points     02:13-02:23  4.2 to 6.2  not printed
pump                48 samples   02:19-02:25  0.5 to 1.9  not printed
logic               none         02:25-02:27  1.4         not printed
flow                none         02:27-02:40  13.2        10.8
model               typical      02:24-02:35  11.2        11.3
model               slow         02:24-02:34  10.2        10.2
model               fast         02:25-02:35  10.2        10.9
standby             typical      02:24-03:23  59.4        48.2
divider             each         02:34-03:28  40 to 53    not printed
divider_step        each         02:40-03:11  8.1-13.7    not printed
divider_release     each         03:11-03:28  6.9 to 9.2  not printed
loop                typical      02:24-03:47  83.4        138.1
loop                slow         02:24-03:44  80.8        110.2
loop                fast         02:24-03:57  93.6        158.3
==================  ===========  ===========  ==========  ==========

Against the run of 8a3b93b (section 9) the loop benches took 406 CPU minutes
where they took 280, and the fast one 94 minutes of wall time where it took
62. Its runs before calibration, from the oscillator points to loop_check,
ended at 03:29 where they ended about 50 minutes in before, because the ring
of E1 has larger and more devices (a 1:8 bias copy and longer tails), and its
two calibration rounds took 24 and 20 minutes. The faults took 11 minutes
after the rows: the divider fault runs divider_step at three corners, two at
a time, and the filter fault the model bench. The run is within the limit by 5
minutes, and over the 30-minute aim, which stays listed in signoff/pending
(ci-time). Taking the closed-loop calibration runs out of CI (design review
E6) is the cut that the next runs need.

11 Clean Run at e69e2c0
-----------------------

A clean run of ``.ci/run`` at commit e69e2c0 (the sequencer's standby and
LOCK_WAIT changes, the logic cases that fail on the model's assertions with
their fault, the model's pump checks and vco_vi's standby switches), on a fresh
clone with an empty HOME, was started at 04:10 UTC on 2026-12-25 on the machine
of section 10. For its first 20 minutes one logic bench (48 s of wall time), a
tail_noise point (9 s) and a handful of model runs of under a second each ran
beside it; nothing ran beside it after 04:35. It took 6441 s (107 minutes) of
wall time and 729 CPU minutes (723 user and 5.3 system), under the 120-minute
limit. Its verdicts were SIGNOFF OPEN for signoff/pll.toml, whose spec check
(5786 s) failed only on model_frequency_step (26.5 % at slow, listed in
signoff/pending), with its four faults caught in 597 s, and SIGNOFF PASS for
signoff/chargepump.toml (spec check 194 s). Its times by bench are given in
the table below, taken as in section 8.

==================  ===========  ===========  ==========  ==========
Bench               Corner       Wall (UTC)   Wall min    CPU min
==================  ===========  ===========  ==========  ==========
vco                 9 points     04:11-04:20  3.9-6.7     not printed
pump                48 samples   04:17-04:23  0.4-1.7     not printed
logic               none         04:23-04:24  1.7         not printed
flow                none         04:24-04:38  13.4        10.7
model               typical      04:21-04:32  10.8        11.1
model               slow         04:21-04:31  9.7         10.2
model               fast         04:22-04:32  10.0        10.5
standby             typical      04:21-05:14  52.7        42.4
divider             each         04:31-05:19  35-47       not printed
divider_step        each         04:38-05:04  7.6-10.5    not printed
divider_release     each         05:04-05:21  7.0-9.1     not printed
loop                typical      04:21-05:41  79.6        131.9
loop                slow         04:21-05:38  76.8        122.4
loop                fast         04:21-05:47  86.0        148.8
==================  ===========  ===========  ==========  ==========

The loop bench at fast stays the critical path (86 minutes, started eleven
minutes in), and its two rounds of closed-loop calibration runs took 26 and
21 minutes of it (05:00 to 05:47). The faults took 10 minutes after the rows, the divider fault
(divider_step at three corners, two at a time) the longest. The two logic
cases and the fault that this version adds took 1 minute each, beside other
runs. The run is 8 minutes faster than that of section 10, which had more
beside it, and 13 minutes under the limit; the 30-minute aim stays listed in
signoff/pending (ci-time).

12 Clean Run at 2943fc3
-----------------------

A clean run of ``.ci/run`` at commit 2943fc3 (documents only against 0b7207c,
which with the two commits before it, after e69e2c0, holds documents, a shared
parser and mends of the model's pump and a logic case), on a fresh clone beside
a copy of the shared folder, with an empty HOME and CI=true, was started at
16:13 UTC on 2026-12-25 on an 8-core machine with nothing else running. It took
8897 s (148 minutes) of wall time, over the 120-minute limit, and 1020 CPU
minutes (1013.5 user and 6.8 system), against 729 for the whole run at
e69e2c0. It failed. signoff/pll.toml ended SIGNOFF FAIL: its spec check (8198
s) passed 15 of 33 items, because signoff stopped the model bench at typical at
its 20-minute time-out, the divider bench at typical at 60 minutes and the loop
bench at typical at 120 minutes, and the rows of those benches were not judged.
Its fault filter_r1_half could not be judged, as phase_margin had no value; the
other three faults were caught in 642 s. signoff/chargepump.toml ended SIGNOFF
PASS. Every row figure that the run gave equals that of e69e2c0 to its printed
digits. Its times by bench are given in the table below, taken as in section 8.

==================  ===========  ===========  ==========  ==========
Bench               Corner       Wall (UTC)   Wall min    CPU min
==================  ===========  ===========  ==========  ==========
vco                 9 points     16:14-16:29  15.0 all    not printed
pump                48 samples   16:24-16:34  10.0 all    not printed
logic               none         16:34-16:37  2.8         not printed
flow                none         16:37-16:55  18.7        14.7
model               typical      16:31-16:51  20.0        stopped
model               slow         16:31-16:51  19.9        20.1
model               fast         16:31-16:51  19.7        20.4
standby             typical      16:31-18:03  92.6        80.8
divider             typical      16:51-17:51  60.0        stopped
divider_step        each         16:55-17:52  16-24       not printed
divider_release     each         17:51-18:08  10.5-15.9   not printed
loop                typical      16:31-18:31  120.0       stopped
loop                slow         from 16:31   over 115    not printed
loop                fast         from 16:31   over 115    not printed
==================  ===========  ===========  ==========  ==========

The benches that ended took more CPU time than in section 11: the model bench
20.1 and 20.4 CPU minutes at slow and fast against 10.2 and 10.5, the standby
bench 80.8 against 42.4 and the flow 14.7 against 10.7. The model benches'
wall time equalled their CPU time, so they were not waiting for a core; the
work itself ran slower. After the run, on the idle machine, one tail_noise
point (``python3 benches/tail_noise.py tt:27``) took 8.3 s against 9 s in
section 11, and one lock-state deck of the model bench at typical took 95 s
alone and 104 to 143 s each with eight copies side by side. What slowed the
machine under the run's load was not found. At the run's speed the tree
misses both the model bench's 20-minute time-out, which its slow and fast
corners met by 7 and 16 s, and the 120-minute limit. The cut is the same as in
section 11: the closed-loop calibration runs out of CI (design review E6).
The loop benches at slow and fast printed no figures either: they were still
in their second calibration round at 18:26, and had ended without output by
18:36, after the loop at typical was stopped at 18:31.

13 Clean Run at fef7aa8
-----------------------

A clean run of ``.ci/run`` at commit fef7aa8 (section 12's tree with that
section added), on a fresh clone beside a copy of the shared folder, with an
empty HOME and CI=true, was started at 18:57 UTC on 2026-12-25 on the machine
of section 12, with nothing else running. It took 6721 s (112 minutes) of wall
time and 769 CPU minutes (763 user and 5.6 system), 8 minutes under the
120-minute limit. Its verdicts were SIGNOFF OPEN for signoff/pll.toml, whose
spec check (6102 s) failed only on model_frequency_step (26.47 % at slow,
listed in signoff/pending), with its four faults caught in 567 s, and SIGNOFF
PASS for signoff/chargepump.toml (spec check 182 s); 329 unit tests passed.
doc/datasheet_rows.py, run on its two values files, gives the row tables of
doc/datasheet_rows.rst line for line but for the run's name, so every row
figure equals that of e69e2c0. Its times by bench are given in the table below,
taken as in section 8.

==================  ===========  ===========  ==========  ==========
Bench               Corner       Wall (UTC)   Wall min    CPU min
==================  ===========  ===========  ==========  ==========
vco                 9 points     18:58-19:08  2.5-6.8     not printed
pump                48 samples   19:04-19:10  5.7 all     not printed
logic               none         19:10-19:12  1.9         not printed
flow                none         19:12-19:26  14.2        11.3
model               typical      19:09-19:21  12.5        13.2
model               slow         19:09-19:21  12.6        13.2
model               fast         19:10-19:22  12.5        13.1
standby             typical      19:09-20:10  61.5        49.7
divider             each         19:21-20:15  43-53       not printed
divider_step        each         19:26-19:59  8.7-14.5    not printed
divider_release     each         19:59-20:15  6.0-8.2     not printed
loop                typical      19:08-20:33  84.5        137.8
loop                slow         19:08-20:31  82.7        128.4
loop                fast         19:08-20:40  91.3        153.8
==================  ===========  ===========  ==========  ==========

The loop bench at fast stays the critical path (91 minutes, started eleven
minutes in), and its two rounds of closed-loop calibration runs took 22 and 19
minutes of it (19:59 to 20:40). The faults took 9.5 minutes after the rows. The
same tree on the same machine took 112 minutes here and 148 in section 12, and
the model bench 13.2 CPU minutes here, 20.1 there and 10.2 to 11.1 in section
11, so the machine's speed under load changes from run to run by more than the
8 minutes left under the limit. The 30-minute aim stays listed in
signoff/pending (ci-time), and taking the closed-loop calibration runs out of
CI (design review E6) is the cut that the run needs.
