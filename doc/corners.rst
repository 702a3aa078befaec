Corners
=======

1 Crossings
-----------

The sign-off corners pair slow devices with a hot die and high passives, and
fast devices with a cold die and low passives. The block testbenches are also
run once at the crossings that the specification's ranges allow beyond them
(1.71 to 1.89 V, -40 to 125 C, each process with either end of the resistors
and capacitors). These crossings are listed in the table below.

====================  =======  ======  ======  ===============  ==========================================
Crossing              Process  Supply  Temp    Resistors, caps  Run by
====================  =======  ======  ======  ===============  ==========================================
ss, 1.71 V, -40 C     ss       1.71 V  -40 C   high             pll.toml, ``--corner slow --at temp=-40``
ff, 1.71 V, 125 C     ff       1.71 V  125 C   low              pll.toml, ``--corner fast --at temp=125 --at vdd=1.71``
ss, res and cap low   ss       1.71 V  125 C   low              corners.toml, slow_passives_low
ff, res and cap high  ff       1.89 V  -40 C   high             corners.toml, fast_passives_high
====================  =======  ======  ======  ===============  ==========================================

signoff sets the resistor and capacitor models only through a named corner, so
the two crossings of passives against devices are the corners of
signoff/corners.toml, which holds the block testbenches and no rows. Each keeps
the supply and temperature of the sign-off corner of its process.

2 Running
---------

``make corners`` runs every block's shortest testbench at the four crossings,
one ngspice process at a time for each testbench, so ``make -j2 corners`` runs
two. Each testbench leaves its logs in build/corners/BENCH/ (slow_cold.log,
fast_hot.log and passives.log), and ``python3 benches/corners_table.py``
prints the tables of section 4 from them. The target is not part of CI.

The figures below come from the schematic, one run of each target on 22
December 2026 between 17:25 and 19:48 UTC, with the cells and testbenches of
the tree at that time. The targets were started from several make commands, at
most two runs at once, and cal ran first, alone.

3 Results
---------

Every block that ran worked at the four crossings, and each figure lies within
the budget of its block's document, with one exception. The loop filter ran at
ss and -40 C only, because signoff refuses its testbench at any crossing that
sets the supply, since the deck never uses {vdd}, and the filter's crossings of
the passives still have to be run. The divider's release,
retimed by its input, miscounts the first period after the release at both
crossings of the ss process, as it does at the slow corner (doc/blocks/divider.rst,
section 3.3). The step testbench of the divider counted every period right at
every crossing. The figures nearest to a limit are listed in the table below.

==========================  =======================  ===========  ====================  ===================
Block                       Figure                   Worst        Crossing              Limit
==========================  =======================  ===========  ====================  ===================
divider (release)           release_errors           8 of 8       ss, both crossings    0
divider (step)              count_errors             0            every crossing        0
div23                       max_input_ghz            1.812        ss, 1.71 V, -40 C     1.25 (top input)
pump                        mismatch_max_pct         0.53         ss, res and cap low   2
pfd                         reset_delay_ps           256.9        ss, res and cap low   350
outbuf                      rise_ps                  100.5        ss, 1.71 V, -40 C     150
preset_switch               leak_na                  0.30         ff, 1.71 V, 125 C     1.6 (2 ps)
cal                         ones_pos, ones_neg       16, 0        every crossing        16, 0 and 0, 16
vco_quick                   restart_en_ns            24.5         ss, 1.71 V, -40 C     40 (ring lead)
==========================  =======================  ===========  ====================  ===================

The release of the divider at the ss process stands in signoff/pending with
the row divider_release_count, and doc/notes/divider_release_retiming.rst
gives what is known of its cause and the fix still to be made. The mismatch of
the pump is that of the nominal devices, because the crossings run no mismatch
samples. The ring's restart after 40 ns with en low takes 24.5 ns at ss and
-40 C, within the time for which the sequencer runs the ring before the
release. The bias block leaks 223 nA in standby at ff, 125 C and 1.71 V, which
is 0.8 uW.


4 Figures by Block
------------------

Each testbench prints the figures defined in its block's document in
doc/blocks/. The tables below were printed by benches/corners_table.py from
the logs of the run named in section 2, and the run times follow them.

4.1 div23
~~~~~~~~~

The figures of div23 are listed in the table below.

=============  =================  =================  ===================  ====================
Figure         ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
=============  =================  =================  ===================  ====================
max_input_ghz  1.812              2.477              1.994                2.891
=============  =================  =================  ===================  ====================

4.2 divider_step
~~~~~~~~~~~~~~~~

The figures of divider_step are listed in the table below.

=====================  =================  =================  ===================  ====================
Figure                 ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
=====================  =================  =================  ===================  ====================
count_errors           0                  0                  0                    0
periods_checked        20                 20                 20                   20
top_periods_checked    9                  9                  9                    9
ratios_covered         2                  2                  2                    2
top_input_ghz          1.25               1.25               1.25                 1.9999
fourth_cell_steps      5                  5                  5                    5
fourth_cell_spread_ps  0.74               0.44               1.33                 0.34
bus_delay_min_ns       0.2503             0.2125             0.2646               0.1878
bus_delay_max_ns       1.0625             1.0152             1.0886               1.0016
load_setup_min_ns      8.6856             8.6947             8.748                5.5622
load_hold_min_ns       2.9496             3.0234             2.936                1.8688
power_mw               0.2058             0.2308             0.2206               0.2601
=====================  =================  =================  ===================  ====================

4.3 divider_release
~~~~~~~~~~~~~~~~~~~

The figures of divider_release are listed in the table below.

========================  =================  =================  ===================  ====================
Figure                    ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
========================  =================  =================  ===================  ====================
release_errors            8                  0                  8                    0
releases_checked          8                  8                  8                    8
release_cycles_min        2                  2                  2                    2
release_cycles_max        3                  3                  3                    3
release_delay_min_ns      2.5038             2.317              2.4385               2.2827
release_delay_max_ns      3.3789             3.1939             3.3146               3.1585
clear_after_edge_min_ps   722.2              501.9              697.2                413.1
clear_before_edge_min_ps  275                493                299.3                584.6
========================  =================  =================  ===================  ====================

4.4 vco_quick
~~~~~~~~~~~~~

The figures of vco_quick are listed in the table below.

=============  =================  =================  ===================  ====================
Figure         ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
=============  =================  =================  ===================  ====================
tstart         5.1448e-09         3.3739e-09         4.7356e-09           2.2042e-09
tfirst         2.5803e-08         2.5026e-08         2.5206e-08           2.6398e-08
tlast          3.5361e-08         3.0756e-08         3.1649e-08           3.4179e-08
tdown          2.6771e-08         2.5601e-08         2.5876e-08           2.7156e-08
idd            -0.0019003         -0.0026128         -0.0024857           -0.0020944
start_op_ns    5.1448             3.3739             4.7356               2.2042
freq_mhz       523.14             872.54             776.14               642.57
duty_pct       50.621             50.143             51.977               48.741
power_mw       3.2494             4.468              4.2506               3.9584
ten            5.212e-09          5.156e-09          5.1895e-09           5.1444e-09
tup            1.8498e-08         1.7789e-08         1.7176e-08           2.2904e-08
toff           6.0165e-08         6.0134e-08         6.0161e-08           6.0124e-08
vhold          1.71               0.00022714         1.71                 1.89
tquiet         6.0928e-08         7.2729e-08         6.0995e-08           6.058e-08
tren           1.0021e-07         1.0016e-07         1.0019e-07           1.0014e-07
tre            1.2467e-07         1.0876e-07         1.1136e-07           1.1598e-07
start_en_ns    13.286             12.633             11.986               17.76
stop_ns        0.76359            12.595             0.83353              0.45591
restart_en_ns  24.461             8.6033             11.17                15.838
=============  =================  =================  ===================  ====================

4.5 loopfilter
~~~~~~~~~~~~~~

The figures of loopfilter are listed in the table below.

==================  =================  =================  ===================  ====================
Figure              ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
==================  =================  =================  ===================  ====================
r1_kohm             9.004              -                  -                    -
c1_pf               179.54             -                  -                    -
c2_pf               5.1652             -                  -                    -
r3_kohm             5.3741             -                  -                    -
c3_pf               2.247              -                  -                    -
zt_kohm             8.6441             -                  -                    -
zt_ideal_kohm       8.1892             -                  -                    -
zt_error_pct        5.555              -                  -                    -
zt_phase_deg        -24.566            -                  -                    -
zt_phase_ideal_deg  -24.673            -                  -                    -
==================  =================  =================  ===================  ====================

4.6 pump_pulse
~~~~~~~~~~~~~~

The figures of pump_pulse are listed in the table below.

=================  =================  =================  ===================  ====================
Figure             ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
=================  =================  =================  ===================  ====================
qa                 -3.2128e-16        1.8722e-15         -7.6271e-16          2.3045e-16
qb                 7.3208e-14         8.8243e-14         9.0814e-14           6.7108e-14
upmax              0.85017            0.85027            0.85011              0.85023
upmin              0.84998            0.84997            0.84995              0.85
ctlmax             0.84999            0.85009            0.84997              0.85001
ctlmin             0.84998            0.85007            0.84997              0.85001
upr                2.4238e-07         2.423e-07          2.4239e-07           2.4226e-07
upf                2.4263e-07         2.425e-07          2.4264e-07           2.4241e-07
dnr                2.4238e-07         2.423e-07          2.4238e-07           2.4226e-07
dnf                2.4263e-07         2.425e-07          2.4264e-07           2.4241e-07
icp_ua             14.706             17.274             18.315               13.376
charge_aligned_fc  -0.032128          0.18722            -0.076271            0.023045
charge_late_fc     7.3208             8.8243             9.0814               6.7108
offset_ps          2.1847             -10.838            4.1644               -1.7229
width_diff_ps      -0.6               -0.3               -0.5                 -0.1
charge_pump_fc     -0.023304          0.19241            -0.067114            0.024382
vcp_ripple_mv      0.1943             0.301              0.1577               0.2298
vctrl_ripple_uv    3.2                12.6               5.7                  1.5
=================  =================  =================  ===================  ====================

4.7 pump_enable
~~~~~~~~~~~~~~~

The figures of pump_enable are listed in the table below.

==============  =================  =================  ===================  ====================
Figure          ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
==============  =================  =================  ===================  ====================
settle_pump_us  0.56675            0.41004            0.39605              0.5883
settle_exit_us  0.94402            0.62798            0.71302              0.74134
icp_final_ua    14.799             17.191             18.447               13.809
qexit           -1.4902e-14        -1.2744e-14        -9.0769e-15          -1.4486e-14
qpeak           1.7926e-06         2.3658e-06         2.3572e-06           1.9932e-06
qdip            -6.9125e-06        -7.7291e-06        -8.0323e-06          -6.7988e-06
exit_charge_fc  -14.902            -12.744            -9.0769              -14.486
exit_peak_ua    6.9125             7.7291             8.0323               6.7988
==============  =================  =================  ===================  ====================

4.8 pump
~~~~~~~~

The figures of pump are listed in the table below.

================  =================  =================  ===================  ====================
Figure            ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
================  =================  =================  ===================  ====================
trim_code         32                 32                 32                   31
icp_ua            14.783             17.249             18.42                13.876
mismatch_mid_pct  0.039782           0.0019372          0.046021             0.17402
icp_flat_pct      0.1668             0.50727            0.94819              0.1088
trim_low_pct      -12.284            -12.353            -12.216              -12.485
trim_high_pct     11.808             12.079             11.755               12.274
trim_step_pct     0.38241            0.38781            0.38049              0.393
power_uw          132.97             159.72             168.42               144.58
leak_off_na       0.0046121          0.8149             0.99761              0.0060235
mismatch_max_pct  0.0608             0.2848             0.5298               0.1827
================  =================  =================  ===================  ====================

4.9 cal
~~~~~~~

The figures of cal are listed in the table below.

===================  =================  =================  ===================  ====================
Figure               ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
===================  =================  =================  ===================  ====================
preset_v             1.6812             1.6764             1.6801               1.8514
wup_zero             3.9639e-10         4.0996e-10         4.0464e-10           4.0776e-10
wdn_zero             4.0184e-10         4.1506e-10         4.0997e-10           4.1278e-10
wup_comp             3.9636e-10         4.0996e-10         4.046e-10            4.0777e-10
wdn_comp             4.0187e-10         4.1506e-10         4.1002e-10           4.1277e-10
load_shift_ps        0.0479             0.0083             0.0886               -0.0124
ifilt                -2.3649e-06        -4.2315e-06        -2.5307e-06          -2.8059e-06
icmp                 -6.1797e-05        -7.1341e-05        -7.5425e-05          -5.9166e-05
filter_power_uw      4.044              7.2359             4.3275               5.3032
comparator_power_uw  105.67             121.99             128.98               111.82
power_uw             109.72             129.23             133.3                117.13
settle_us            3.022              2.082              1.982                3.162
signal_uv            481.46             408.28             430.69               482.02
ones_pos_chop0       16                 16                 16                   16
ones_neg_chop0       0                  0                  0                    0
resolution_ps_chop0  0.1                0.05               0.05                 0.05
ones_pos_chop1       0                  0                  0                    0
ones_neg_chop1       16                 16                 16                   16
resolution_ps_chop1  0.1                0.05               0.05                 0.05
===================  =================  =================  ===================  ====================

4.10 cal_comparator
~~~~~~~~~~~~~~~~~~~

The figures of cal_comparator are listed in the table below.

=================  =================  =================  ===================  ====================
Figure             ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
=================  =================  =================  ===================  ====================
noise_uv           31.482             51.393             53.146               28.663
icmp               -6.1706e-05        -7.1305e-05        -7.5331e-05          -5.9053e-05
power_uw           105.52             121.93             128.82               111.61
offset_uv          1.9373             -1.1825            -0.10029             -4.0769
offset_abs_uv      1.9373             1.1825             0.10029              4.0769
flips              1                  1                  1                    1
overload_shift_uv  -0.0018465         1.9977             -0.0022403           4.9978
flips_after        1                  1                  1                    1
decide_s           1.438e-09          1.1204e-09         1.5042e-09           8.3644e-10
decide_ns          1.438              1.1204             1.5042               0.83644
=================  =================  =================  ===================  ====================

4.11 cal_filter
~~~~~~~~~~~~~~~

The figures of cal_filter are listed in the table below.

==============  =================  =================  ===================  ====================
Figure          ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
==============  =================  =================  ===================  ====================
za              1.7038             1.6833             1.6934               1.8573
zb              1.7038             1.6833             1.6934               1.8573
pa              1.704              1.6834             1.6937               1.8573
pb              1.704              1.6834             1.6937               1.8573
qa              1.7042             1.6834             1.6938               1.8573
qb              1.7042             1.6834             1.6938               1.8573
path_offset_ps  0                  0                  0                    0
error_chop0_ps  -0.05848           -0.011696          -0.023392            -0.010582
error_chop1_ps  -0.070175          0.011696           -0.023392            0
residual_ps     -0.005848          0.011696           -1.2985e-12          0.005291
==============  =================  =================  ===================  ====================

4.12 bias
~~~~~~~~~

The figures of bias are listed in the table below.

====================  =================  =================  ===================  ====================
Figure                ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
====================  =================  =================  ===================  ====================
vbg_v                 1.4462             1.4706             1.4673               1.4548
ibias_cp_ua           14.792             17.214             18.406               13.855
ibias_vco_ua          46.27              53.759             57.553               43.258
ibias_cmp_ua          9.2374             10.765             11.498               8.6662
vref_v                0.8431             0.8627             0.85785              0.85313
power_uw              232.49             253.99             260                  262.15
icp_r1_v              0.13319            0.13481            0.13498              0.1332
kprime_current_per_v  0.6552             0.65636            0.65448              0.68831
vref_rout_kohm        2.492              2.8521             2.7412               2.5925
line_reg_pct          0.037935           0.062524           0.070852             0.042998
cp_compliance_v       1.3263             1.1749             1.1991               1.4561
t_en                  1.0007e-06         1.0005e-06         1.0006e-06           1.0005e-06
t_close               4.0002e-06         4.0002e-06         4.0002e-06           4.0001e-06
t_open                6.3934e-06         4.436e-06          4.4315e-06           6.717e-06
startup_us            0.52726            0.441              0.53511              0.27597
cp_settled_dev_pct    0.15886            0.086068           0.098407             0.13831
bypass_open_us        5.3927             3.4355             3.4309               5.7165
preset_us             4.8889             4.3064             4.3067               4.7163
off_current_na        0.0055836          223.39             9.6124               0.011236
standby_power_uw      0.00010228         0.80161            0.041975             0.00018868
====================  =================  =================  ===================  ====================

4.13 bias_noise
~~~~~~~~~~~~~~~

The figures of bias_noise are listed in the table below.

==================  =================  =================  ===================  ====================
Figure              ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
==================  =================  =================  ===================  ====================
vco_noise_10k_ppm   0.80639            0.76958            0.78356              0.76107
vco_noise_100k_ppm  0.11289            0.12106            0.12739              0.10468
vco_noise_1m_ppm    0.046616           0.047435           0.046876             0.046761
vco_noise_int_ppm   221.71             226.32             224.39               221.41
cp_noise_10k_ppm    0.81228            0.7744             0.78877              0.76638
cp_noise_100k_ppm   0.13251            0.1394             0.14442              0.12588
cp_noise_1m_ppm     0.08017            0.081617           0.080046             0.081224
cp_noise_int_ppm    364.73             372.36             365.61               368.96
==================  =================  =================  ===================  ====================

4.14 pfd
~~~~~~~~

The figures of pfd are listed in the table below.

==================  =================  =================  ===================  ====================
Figure              ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
==================  =================  =================  ===================  ====================
tur                 4.239e-08          4.2306e-08         4.2389e-08           4.2261e-08
tuf                 4.263e-08          4.2502e-08         4.2646e-08           4.2412e-08
tdr                 4.239e-08          4.2306e-08         4.2389e-08           4.2261e-08
tdf                 4.263e-08          4.2502e-08         4.2646e-08           4.2412e-08
tubf                4.2398e-08         4.2305e-08         4.239e-08            4.2258e-08
tubr                4.2627e-08         4.2498e-08         4.2644e-08           4.2409e-08
tdbf                4.2398e-08         4.2305e-08         4.239e-08            4.2258e-08
tdbr                4.2627e-08         4.2498e-08         4.2644e-08           4.2409e-08
reset_delay_ps      240.68             195.85             256.87               151.29
min_pulse_ps        240.68             195.85             256.87               151.29
skew_ps             0                  0                  0                    0
width_diff_ps       0                  0                  0                    0
complement_skew_ps  8.19               4.47               1.99                 3.24
tor                 4.2394e-08         4.2317e-08         4.2395e-08           4.2267e-08
tof                 4.2634e-08         4.2513e-08         4.2652e-08           4.2419e-08
tfr                 4.2394e-08         4.2317e-08         4.2395e-08           4.2267e-08
tff                 4.2634e-08         4.2513e-08         4.2652e-08           4.2419e-08
own_width_diff_ps   0                  0                  0                    0
tgur                4.2389e-08         4.2306e-08         4.2388e-08           4.2261e-08
tguf                4.3641e-08         4.3499e-08         4.3646e-08           4.3416e-08
tgdr                4.3389e-08         4.3307e-08         4.3389e-08           4.3261e-08
tgdf                4.364e-08          4.3497e-08         4.3644e-08           4.3415e-08
up_minus_dn_ps      1001.6             1002.1             1001.7               1001.5
vupc                2.4681e-06         0.00023429         1.2619e-05           5.6162e-06
vdnc                9.855e-06          0.00025769         3.3834e-05           1.8386e-05
rst_leak_v          9.855e-06          0.00025769         3.3834e-05           1.8386e-05
qref                9.8704e-15         1.0686e-14         1.042e-14            1.1334e-14
ref_cap_ff          5.7721             6.249              6.0933               5.9966
ipfd                -3.1289e-05        -3.6801e-05        -3.3649e-05          -3.4941e-05
power_uw            53.505             62.931             57.54                66.038
==================  =================  =================  ===================  ====================

4.15 preset_switch
~~~~~~~~~~~~~~~~~~

The figures of preset_switch are listed in the table below.

=========  =================  =================  ===================  ====================
Figure     ss, 1.71 V, -40 C  ff, 1.71 V, 125 C  ss, res and cap low  ff, res and cap high
=========  =================  =================  ===================  ====================
ron_ohm    1722.2             902.56             1276.2               611.47
leak_na    0.00091            0.30277            0.050882             0.00109
settle_s   4.4446e-06         4.158e-06          4.3957e-06           3.9136e-06
settle_us  4.4446             4.158              4.3957               3.9136
=========  =================  =================  ===================  ====================

4.16 outbuf
~~~~~~~~~~~

The figures of outbuf are listed in the table below.

============  ======================  ======================  ======================  ======================
Figure        ss, 1.71 V, -40 C       ff, 1.71 V, 125 C       ss, res and cap low     ff, res and cap high
============  ======================  ======================  ======================  ======================
ir1           5.6489e-09              5.6183e-09              5.6504e-09              5.6064e-09
if1           6.2739e-09..6.3247e-09  6.2433e-09..6.2619e-09  6.2754e-09..6.3009e-09  6.2314e-09..6.2528e-09
ir2           6.8989e-09..6.8989e-09  6.8683e-09..6.8683e-09  6.9004e-09..6.9004e-09  6.8564e-09..6.8564e-09
trise         1.0047e-10              8.0288e-11              9.7464e-11              6.856e-11
tfall         7.3851e-11              7.5578e-11              9.2607e-11              5.5822e-11
rise_ps       100.47                  80.288                  97.464                  68.56
fall_ps       73.851                  75.578                  92.607                  55.822
or1           5.9095e-09              5.8255e-09              5.9216e-09              5.7725e-09
of1           6.5389e-09              6.4556e-09              6.5452e-09              6.4042e-09
or2           7.1595e-09              7.0755e-09              7.1716e-09              7.0225e-09
duty_in_pct   50                      50                      50                      50
duty_pct      50.35                   50.41                   49.888                  50.535
delay_ps      262.74                  209.79                  270.58                  169.46
i800          -0.00048058             -0.00050608             -0.00049688             -0.00053654
i720          -0.00043255             -0.00045563             -0.00044717             -0.00048255
power_mw      0.82179                 0.8654                  0.84966                 1.0141
power_720_mw  0.73966                 0.77913                 0.76465                 0.91201
qin           7.9651e-15              8.9997e-15              8.5758e-15              9.5226e-15
in_cap_ff     4.6579                  5.263                   5.0151                  5.0384
vout2         1.0648e-05              0.00025838              2.3052e-05              1.847e-05
g2max         0.001773                0.0033769               0.0026997               0.0025833
g2min         -0.0021196              -0.0039898              -0.0031416              -0.0032231
out_low_v     1.0648e-05              0.00025838              2.3052e-05              1.847e-05
off_swing_mv  3.8926                  7.3667                  5.8413                  5.8064
============  ======================  ======================  ======================  ======================

5 Run Times
-----------

The wall and CPU times of each testbench at the crossings, one ngspice process
at a time on this machine's 8 shared cores, are listed in the table below. The
column of the passives holds both of their corners, run one after the other.

===============  ===============  =================  ===============
Testbench        ss, -40 C        ff, 125 C, 1.71 V  passives, both
===============  ===============  =================  ===============
div23            148 s (133 s)    200 s (155 s)      322 s (277 s)
divider_step     217 s (179 s)    165 s (138 s)      310 s (291 s)
divider_release  180 s (178 s)    173 s (173 s)      505 s (504 s)
vco_quick        40 s (40 s)      46 s (46 s)        107 s (108 s)
loopfilter       1 s (1 s)        1 s (1 s)          1 s (1 s)
pump_pulse       376 s (364 s)    348 s (346 s)      832 s (830 s)
pump_enable      15 s (16 s)      18 s (18 s)        29 s (29 s)
pump             26 s (25 s)      22 s (20 s)        64 s (57 s)
cal              1079 s (1005 s)  1101 s (995 s)     1971 s (1928 s)
cal_comparator   52 s (43 s)      55 s (44 s)        101 s (77 s)
cal_filter       74 s (58 s)      61 s (53 s)        128 s (116 s)
bias             17 s (15 s)      15 s (13 s)        34 s (30 s)
bias_noise       2 s (1 s)        2 s (1 s)          2 s (2 s)
pfd              56 s (42 s)      52 s (46 s)        76 s (70 s)
preset_switch    1 s (1 s)        1 s (1 s)          1 s (1 s)
outbuf           4 s (4 s)        4 s (3 s)          6 s (6 s)
===============  ===============  =================  ===============
