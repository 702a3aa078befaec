.. ---------------------------------------------------------------------------
.. ci_time.rst : wall and CPU time of the clean CI runs
.. ---------------------------------------------------------------------------

CI Time
=======

1 Run
-----

The figures below come from one clean run of ``.ci/run`` at commit a3ecdb7,
on a fresh clone with an empty HOME, on this machine's 8 cores, started at
20:44 UTC on 2026-12-22 with nothing else running. signoff runs its benches on
a pool of 8 threads, and a command bench holds one thread while it starts up
to three ngspice processes of its own, so the machine ran at a load of 10 to
16 for most of the run.

2 Benches
---------

signoff started its benches at 20:45:13. The wall time of each bench at each
corner is given in the table below, from the start of its run folder to the last
write of its log. The command benches print their own times (bench_wall_s and
bench_cpu_s). signoff's logs give no CPU time for the deck benches, so their
CPU column is taken from the same deck run alone at typical, as the block
datasheets record it.

==================  ===========  ==========  ==========  ====================================
Bench               Corner       Started     Wall min    CPU min
==================  ===========  ==========  ==========  ====================================
vco                 9 points     20:45       3.4 to 4.1  3.5 a point, run alone
pump                48 samples   20:48       0.4 to 1.4  0.6 a sample, run alone
logic               none         20:53       1.2         not printed
model               typical      20:52       8.0         8.8
model               slow         20:52       7.3         8.1
model               fast         20:52       7.9         8.8
divider             each         20:53       18.6 to 20  12.6, run alone
divider_step        each         21:00       4.4 to 5.2  3.0, run alone
divider_release     each         21:05       3.6 to 6.0  not measured alone
loop                typical      20:52       over 50     not printed, the spec check ended at 21:48
loop                slow         20:52       over 50     not printed, the spec check ended at 21:48
loop                fast         20:52       failed      failed at 21:21, section 4
==================  ===========  ==========  ==========  ====================================

The loop bench is the critical path. It starts by running the model bench's
flow at its corner (about 8 minutes), then its presets (about 5 minutes), its
settling, step and transistor runs, and six calibration runs of 12 us in two
rounds of three. At typical, run alone, it took 39.1 minutes of wall time and
101.5 CPU minutes before the model flow was put in front of it
(doc/pll.rst section 4.4).

3 Faults
--------

The faults run after the rows, and both were caught in 209 s. The divider fault
now aims at the divider_step bench, about 3 CPU minutes a corner in place of
12.6 for the whole divider bench, and the logic fault at the logic bench.

4 Verdict of the Run
--------------------

The whole run took 67 minutes of wall time (4022 s) and 434 CPU minutes (430
user and 4 system, from bash's time), of which signoff's spec check took 3782 s
and its faults 209 s. The verdict was SIGNOFF FAIL. The loop bench failed at
fast because two of its runs, started side by side, each compiled the
cosimulated logic into the same file, and ngspice read it half written. Commit
50370c6 builds it once under a lock and renames it into place. A clean CI run
of that commit was not made. The run also gave a frequency step comparison of
22.7 % at slow, over the 20 % row, which is listed in signoff/pending.

5 Against the Aim
-----------------

The run took 67 minutes against the 30-minute aim and the 40-minute target for
this stage, and stays listed in signoff/pending (ci-time). The loop bench's
calibration runs and its model flow are the parts to cut next: the model flow
repeats the model bench's block runs, and the six calibration runs could share
one transient each side of the balance code.
