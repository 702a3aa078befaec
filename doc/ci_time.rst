.. ---------------------------------------------------------------------------
.. ci_time.rst : wall and CPU time of the clean CI runs
.. ---------------------------------------------------------------------------

CI Time
=======

1 Run
-----

The figures below come from one clean run of ``.ci/run`` at commit d34ac02,
on a fresh clone with an empty HOME, on this machine's 8 cores, started at
01:06 UTC on 2026-12-23 with nothing else running. signoff runs its benches on
a pool of workers, and a command bench holds one worker while it starts up to
three ngspice processes of its own, so the machine ran at a load of 9 to 14
for most of the run. The verdict was SIGNOFF OPEN: every failure is on the
list of open items.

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
vco                 9 points     01:06       3.2 to 4.0  3.5 a point, run alone
pump                48 samples   01:09       0.4 to 1.4  0.6 a sample, run alone
logic               none         01:14       1.2         not printed
model               typical      01:13       8.0         8.7
model               slow         01:13       7.5         8.1
model               fast         01:13       7.6         8.4
divider             each         01:14       20 to 28    16.0 at typical, run beside others
divider_step        each         01:21       4.7 to 5.3  3.2, run beside others
divider_release     each         01:26       4.6 to 8.8  3.4, run beside others
loop                typical      01:13       54.6        111.1
loop                slow         01:13       51.9        105.7
loop                fast         01:13       63.6        124.4
==================  ===========  ==========  ==========  ====================================

The loop bench is the critical path. It is listed first in signoff/pll.toml,
but signoff started it at 01:13 with the model bench, after the vco points and
the first pump samples. At typical its model flow ended at 01:20, its presets
at 01:25, its start runs at 01:30, loop_settle at 01:41, and its six
calibration runs of 12 us in two rounds of three at 01:55 and 02:08. The fast
corner ended at 02:17. The three loop benches took 341 of the run's 540 CPU
minutes, and their calibration runs about 215 of those.

3 Faults
--------

The faults run after the rows, and all three were caught in 585 s. The loop
filter fault reruns the model bench at every corner (phase margin 50.7, 52.9
and 47.8 deg at typical, slow and fast against 55), the divider fault the
divider_step bench, and the logic fault the logic bench.

4 Verdict of the Run
--------------------

The whole run took 81 minutes of wall time (4858 s) and 540 CPU minutes (536
user and 4 system, from bash's time), of which signoff's spec check took 4246 s
and its faults 585 s. The verdict was SIGNOFF OPEN. The spec check failed only
on rows listed in signoff/pending: model_frequency_step (23.4 % at slow),
jitter (113.8 ps at fast), relock_transistors and the five rows of the logic
flow, which are not built yet.

5 Against the Aim
-----------------

The run took 81 minutes against the 30-minute aim and the 40-minute target,
and stays listed in signoff/pending (ci-time). It is longer than the clean run
of a3ecdb7 (67 minutes, 434 CPU minutes), because that run's loop bench at
fast failed after 29 minutes and its calibration runs never ran, and because
this run adds the loop filter fault (about 25 CPU minutes) and the divider's
clock gate (divider bench 12.6 to 16.0 CPU minutes at typical).

The run is bound by CPU. 540 CPU minutes on 8 cores need 68 minutes even if
every core were busy from the start, and after 01:50 only the three loop
benches ran, nine ngspice processes on eight cores. The cuts made in this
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

In the clean CI run of dd3e93e signoff/pll.toml simulated the extracted pump
in every bench. Its loop benches then took 151, 141 and 165 CPU minutes at
typical, slow and fast (bench_cpu_s), against 111, 106 and 124 on the
schematic in the run of d34ac02, and its spec check took 5077 s. That run
failed calibration_sign (doc/notes/pump_extracted_calibration.rst) and was
stopped during its faults, so signoff/pll.toml simulates the pump's
schematic again, and the pll part of the run of c0540ba has the same netlists
and benches as the run of 06ddb73.
