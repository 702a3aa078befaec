Output Buffer
=============

1 Design
--------

The output buffer takes the ring's single-ended clock from vco_buffer and
drives clk_out into 200 fF. It is a NAND gate followed by three inverters,
each about 2.5 times wider than the one before, so the output has the polarity
of the input. The second NAND input is en. With en low the NAND output is held
high, every later stage is static and out is held low.

The final inverter (pfet_01v8 W 38 um in eight fingers, nfet_01v8 W 14 um in
four fingers) gives edges near 100 ps at the slow corner, against a limit of
150 ps. The P/N ratio of each stage sets the balance between the rising and the
falling delay, and the NAND's input PMOS (W 2.4 um) trims the duty cycle to
within 0.6 % of the input's. The en PMOS of the NAND is small because it only
holds the gate's output in the disabled state, and en sits at the bottom of the
NMOS stack, where it is always on while the buffer runs.

The in pin draws about 5 fF, which is within what vco_buffer can drive.

2 Ports
-------

The ports are listed in the table below, in the order of the subcircuit.

=====  =========  ==========================================================
Port   Direction  Function
=====  =========  ==========================================================
in     input      Clock from vco_buffer, CMOS levels
en     input      Active high. Low holds out low and stops every stage
out    output     clk_out, 200 fF load
vdd    supply     1.71 to 1.89 V
vss    supply     0 V
=====  =========  ==========================================================

3 Measured Figures
------------------

All figures in this section come from the schematic
(build/netlist/outbuf.spice, with wire loads), simulated by ``signoff sim
signoff/pll.toml outbuf --corner typical``, ``--corner slow`` and ``--corner
fast``, and by the crossings ``--corner slow --at temp=-40`` and ``--corner
fast --at temp=125 --at vdd=1.71``. The input is an 800 MHz square wave
with 80 ps edges through sky130_fd_sc_hd__buf_2, and out is loaded with
200 fF. The kit buffer adds about 2 % of duty cycle, so a first run measures
the duty cycle at in and trims the source's pulse width until in is at 50 %.
The figures are defined as follows.

- rise_ps and fall_ps are the 10 to 90 % edges of out.
- duty_pct is the share of one period that out spends above half supply.
- delay_ps is the mean of the rising and the falling delay from in to out at
  half supply.
- power_mw is the mean supply power with the load, at 800 MHz. power_720_mw is
  the same at 720 MHz, the figure that the power budget names.
- in_cap_ff is the charge drawn on in by one rising edge, divided by the
  supply.
- out_low_v is the highest voltage on out of a second buffer with en low and
  the same input. off_swing_mv is the peak-to-peak voltage on its second stage
  (g2).

The results at each corner are given in the table below.

=========================  =======  =======  ====  =====  ========  ========  ======  =======  =========
Corner                     rise_ps  fall_ps  duty  delay  power_mw  720 MHz   in_cap  out_low  off_swing
=========================  =======  =======  ====  =====  ========  ========  ======  =======  =========
typical                    81.6     69.9     50.3  213    0.928     0.835     5.0     0.02     5.9
slow (ss, 1.71 V, 125 C)   97.5     92.6     49.9  271    0.850     0.765     5.0     0.02     5.8
fast (ff, 1.89 V, -40 C)   68.6     55.8     50.5  169    1.014     0.912     5.0     0.02     5.8
slow, -40 C                100.5    73.9     50.4  263    0.822     0.740     4.7     0.01     3.9
fast, 125 C, 1.71 V        80.3     75.6     50.4  210    0.865     0.779     5.3     0.26     7.4
=========================  =======  =======  ====  =====  ========  ========  ======  =======  =========

duty is in percent, delay in ps, in_cap in fF, out_low and off_swing in mV.
Every edge is under 150 ps, and the duty cycle stays within 45 to 55 % with
a wide margin. The power at 720 MHz is 0.84 mW at typical, against a budget
of 2 mW, and about 0.47 mW of it is the load's own CV2f. With en low, out
stays at vss and the internal nodes only see a few mV of coupling from in.
