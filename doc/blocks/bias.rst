Bias
====

1 Design
--------

The bias cell makes the charge pump, ring and comparator currents and the 0.85 V
preset reference from one bandgap core. The core is a current-mode bandgap on
the kit's PNP (sky130_fd_pr__pnp_05v5, model pnp_05v5_W3p40L3p40). Branch a
drives one emitter, and branch b drives nine emitters in parallel through R1. A
five-transistor amplifier holds the two emitter nodes (va, vb) equal by moving
the common PMOS mirror gate vg. Each branch also carries R2 to vss, so its
current is a PTAT part through the PNPs and a CTAT part through R2. The branch
current is therefore a bandgap voltage of 1.46 V (referred to R2) divided by a
res_high_po resistance, and every output current follows 1/R over process and
temperature.

Every resistor that sets a current is res_high_po of width 0.35 um
(res_high_po_0p35), the width of the loop filter's R1, built from one unit of
L 7.2 um (8.13 kOhm at typical). R1 is one unit, each R2 is nine units, and the
reference string is 21 units. Icp times R1 is then a ratio of res_high_po
resistors and mirror fingers.

Branch b has 18 mirror fingers against 20 in branch a. While the PNPs are off,
vb sits 5 to 70 mV below va, and the amplifier drives the current up, so the
core has no stable state between zero current and its operating point. A DC
sweep of vg with the loop opened shows a single crossing at every process and
temperature corner.

The mirrors are pfet_01v8_lvt fingers of W 2 um and L 3 um, 1 uA each at
typical, cascoded by fingers of L 0.75 um. A narrow diode sets the cascode gate
vcasp, which leaves 0.4 to 0.6 V across each mirror device. Every mirror device
has a total width of 7 um or more, and every length sits inside a model bin,
because the kit bins by total width and a two-finger device carries 39 % more
current per finger than a wide one.

The table below lists the branches that the mirror gate drives.

=============  ========  =======  ==================================
Branch         Fingers   Current  Load
=============  ========  =======  ==================================
core a         20        20 uA    Q1 and R2a
core b         18        18 uA    R1, Q2 to Q10 and R2b
ibias_cp       16        16 uA    port, filtered gate vgf
ibias_vco      50        50 uA    port, filtered gate vgf
ibias_cmp      10        10 uA    port, gate vg
reference      5         5 uA     21-unit string, 0.85 V
NMOS bias      8         8 uA     diode vbn for the amplifier tails
start sense    6         6 uA     start-up comparison node
=============  ========  =======  ==================================

The ibias_cp and ibias_vco mirror gates (vgf) are fed from vg through 1.4 MOhm
of res_high_po with 9.8 pF of cap_mim_m3_1 to vdd, a corner near 8 kHz with the
gate capacitance. This removes the core's own noise from the ring current. A
transmission gate bypasses the filter while the core settles. Its PMOS gate is a
timer ramp of about 0.2 V/us, which starts only once the core conducts, and an
inverter with long devices drives the NMOS gate. The bypass opens 3.4 to 5.7 us
after en, and from 1 us after en onwards ibias_cp stays within 0.16 % of its
operating point.

The amplifier has an nfet_01v8_lvt pair (W 60 um, L 1.5 um), PMOS loads at the
mirror finger density and a 40 uA tail from vbn, with a small fixed floor
current. A 6.1 pF MIM capacitor on vg sets the dominant pole.

The 0.85 V reference is the reference branch current in the 21-unit string,
buffered by a unity-gain follower (LVT pair, 40 uA tail, 1.8 pF at its output).
Its output resistance is 2.0 to 3.5 kOhm, and it charges the 160 pF of C1
through preset_switch to within 1 % in 3.6 to 5.4 us.

Start-up is a kick that pulls vg and vcasp low while en is high and the core is
off. The kick stays on until both the sense mirror current is above a weak NMOS
stack and va is above the threshold of an LVT detector, because the amplifier
can't drive vg while its inputs are below its own threshold. A fixed weak sink
on vcasp and the floor current in the amplifier tail keep the cascodes and the
amplifier working before vbn is up.

With en low, vg is pulled to vdd, vbn to vss and the timer to vss, and the kick
is held off. All output currents then stop (224 nA of leakage in all three at
the fast corner and 125 C). vref is not driven in standby and drifts towards
vdd, so preset_switch must stay open while en is low.

2 Ports
-------

The ports are listed in the table below, in the order of the subcircuit.

============  =========  ===================================================
Port          Direction  Function
============  =========  ===================================================
en            input      Active high. Low powers the cell down.
ibias_cp      output     16 uA sourced into the charge pump's diode load
ibias_vco     output     50 uA sourced into vco_vi's diode load
ibias_cmp     output     10 uA sourced into the comparator's diode load
vref          output     0.85 V for preset_switch
vdd           supply     1.71 to 1.89 V
vss           supply     0 V
============  =========  ===================================================

ibias_cp holds its value within 1 % up to at least 1.17 V at the port, well
above the consumers' diode voltage of 0.5 to 0.9 V. The other outputs use the
same fingers at the same current density.

3 Measured Figures
------------------

All figures in this section come from the schematic (build/netlist/bias.spice,
with wire loads), simulated by ``signoff sim signoff/pll.toml bias --corner
typical,slow,fast --at temp=-40,27,125`` and, for the last row, ``signoff sim
signoff/pll.toml bias --corner fast --at temp=125 --at vdd=1.71``. The slow
corner runs at 1.71 V and the fast corner at 1.89 V, so the slow row at -40 C
is the slow-and-cold crossing. ibias_cp and ibias_cmp are loaded by a
diode-connected nfet_01v8 (L 1.5 um), ibias_vco by vco_vi, and vref by
preset_switch and 160 pF. vbg_v is the core
current times R2, read from the reference string (36/21 of its voltage),
because no node can carry 1.46 V at a 1.71 V supply. Power excludes the three
output currents. Start-up is counted from en at half supply, driven through
sky130_fd_sc_hd__buf_2, until ibias_cp and vref are both within 1 % of their
operating points.

The currents, voltages, power and start-up time are given in the table below.

===================  ========  =========  =========  =====  =====  ======  =====  ========  =====
Corner               ibias_cp  ibias_vco  ibias_cmp  vbg    vref   Icp R1  Power  Start-up  K'
===================  ========  =========  =========  =====  =====  ======  =====  ========  =====
typical, -40 C       16.28     50.9       10.18      1.450  0.848  0.1331  275    0.29      0.679
typical, 27 C        16.00     50.0       10.00      1.463  0.856  0.1343  260    0.35      0.673
typical, 125 C       15.22     47.5       9.51       1.469  0.862  0.1349  236    0.46      0.664
slow, -40 C          14.79     46.3       9.24       1.446  0.843  0.1332  232    0.53      0.655
slow, 27 C           14.54     45.5       9.08       1.460  0.852  0.1344  221    0.57      0.662
slow, 125 C          13.82     43.2       8.63       1.466  0.858  0.1350  201    0.65      0.661
fast, -40 C          18.43     57.5       11.53      1.453  0.852  0.1331  332    0.23      0.685
fast, 27 C           18.11     56.5       11.32      1.466  0.860  0.1343  313    0.26      0.675
fast, 125 C          17.23     53.8       10.77      1.471  0.866  0.1349  285    0.32      0.658
fast, 125 C, 1.71 V  17.21     53.8       10.77      1.471  0.863  0.1348  254    0.44      0.656
===================  ========  =========  =========  =====  =====  ======  =====  ========  =====

Currents are in uA, voltages in V, power in uW and start-up in us. Icp R1 is
ibias_cp times a copy of the loop filter's R1 (res_high_po_0p35, L 7.47 um) at
the same corner. K' is the relative gain of the ring current, (I(0.9 V) -
I(0.8 V)) / (0.1 V x I(0.85 V)) per volt (kprime_current_per_v), read from a
copy of the ring's tail on vbn with vco_vi as the ibias_vco load. Both are held
by resistor ratios and move by less than 2.4 % over the corners. The ring's
frequency follows its current less than proportionally, so the oscillator's
own K' (kprime_per_v of the vco bench, 0.416 to 0.525 per volt) is lower and
depends on the band.

The output impedance, regulation and standby figures are given in the table
below.

===================  =========  ========  ==========  ====  ======  ======  ========
Corner               vref Rout  Line reg  Compliance  Step  Bypass  Preset  Off leak
===================  =========  ========  ==========  ====  ======  ======  ========
typical, -40 C       2.27       0.039     1.38        0.16  4.3     4.2     0.0
typical, 27 C        2.60       0.039     1.34        0.13  4.4     4.4     0.2
typical, 125 C       3.19       0.046     1.29        0.12  4.7     4.8     48
slow, -40 C          2.49       0.038     1.33        0.16  5.4     4.9     0.0
slow, 27 C           2.85       0.036     1.28        0.13  5.4     5.0     0.0
slow, 125 C          3.50       0.040     1.23        0.12  5.7     5.4     9.6
fast, -40 C          2.02       0.042     1.44        0.16  3.4     3.6     0.0
fast, 27 C           2.32       0.044     1.39        0.13  3.5     3.8     1.8
fast, 125 C          2.84       0.063     1.34        0.12  3.7     4.2     224
fast, 125 C, 1.71 V  2.85       0.063     1.17        0.09  3.4     4.3     223
===================  =========  ========  ==========  ====  ======  ======  ========

vref Rout is in kOhm (10 uA each way). Line reg is the change of ibias_cp from
1.71 to 1.89 V, in percent. Compliance is the port voltage, in V, at which
ibias_cp has fallen by 1 %. Step is the largest deviation of ibias_cp, in
percent, from 1 us after en to the end of the 16 us run, which covers the
bypass release and the preset charge. Bypass is the time in us from en to the
opening of the filter bypass. Preset is the time in us for vctrl to
reach 1 % of vref after preset_switch closes on 160 pF at 0 V. Off leak is the
sum of the three output currents with en low, in nA.

4 Noise
-------

The noise figures come from the schematic, simulated by ``signoff sim
signoff/pll.toml bias_noise --corner typical,slow,fast --at temp=-40,27,125``
and, for the last row, with ``--corner fast --at temp=125 --at vdd=1.71``. Each
figure is the output current noise into the diode load divided by the DC
current, in ppm/rtHz at 10 kHz, 100 kHz and 1 MHz, and the integrated figure
(int) is in ppm rms from 10 kHz to 25 MHz.

The relative noise of both filtered outputs is given in the table below.

===================  =======  ========  ======  =======  ======  =======  =====  ======
Corner               vco 10k  vco 100k  vco 1M  vco int  cp 10k  cp 100k  cp 1M  cp int
===================  =======  ========  ======  =======  ======  =======  =====  ======
typical, -40 C       0.798    0.117     0.043   210      0.803   0.134    0.074  340
typical, 27 C        0.782    0.115     0.046   222      0.787   0.134    0.080  364
typical, 125 C       0.786    0.116     0.052   245      0.792   0.139    0.090  409
slow, -40 C          0.806    0.113     0.047   222      0.812   0.133    0.080  365
slow, 27 C           0.782    0.110     0.050   234      0.788   0.133    0.086  390
slow, 125 C          0.779    0.111     0.056   260      0.786   0.138    0.097  438
fast, -40 C          0.765    0.122     0.040   195      0.769   0.135    0.067  311
fast, 27 C           0.759    0.121     0.042   206      0.763   0.136    0.073  334
fast, 125 C          0.772    0.121     0.048   228      0.777   0.140    0.082  374
fast, 125 C, 1.71 V  0.770    0.121     0.047   226      0.774   0.139    0.082  372
===================  =======  ========  ======  =======  ======  =======  =====  ======

The white relative noise of ibias_vco is 0.040 to 0.056 ppm/rtHz, against
about 0.12 ppm/rtHz that the jitter budget allows. It is set by the output
mirror devices themselves and the filter resistor. Below 100 kHz the noise
rises to about 0.8 ppm/rtHz at 10 kHz, from the filter resistor and flicker
noise, where the loop suppresses the ring's noise. These are .noise results at
the operating point, and ngspice's devices are silent in transient.

5 Integration
-------------

The sequencer's 1 us wait after enabling the bias is enough at every corner
measured, and the 10 us preset wait leaves at least 4.6 us of margin. The
filter bypass opens during the preset, so the currents are filtered only from
about 6 us after en. Icp R1 stays within 0.1331 to 0.1350 V, less
than 1 % from the 0.134 V target, provided the loop filter's R1 stays
res_high_po_0p35 of L 7.47 um. A different R1 geometry must also be changed in
the copy in benches/bias.sp.

The core loop's phase margin (62.6 to 73.5 degrees, unity gain at 4.6 to
13.4 MHz), the unloaded follower's (73.9 to 77.6 degrees) and the single
crossing of the open-loop vg sweep were found in runs on a copy of the netlist
with each loop opened at an amplifier input, at the ten points of section 3.
Those runs are not among the benches. Mismatch samples,
supply rejection above DC and the layout have not been simulated.
