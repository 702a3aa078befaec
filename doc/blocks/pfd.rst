Phase-Frequency Detector
========================

1 Design
--------

The detector is a tri-state PFD made of two identical flip-flops with their
data tied high, one clocked by ref and one by fb, and a common reset. A rising
edge of ref sets up and a rising edge of fb sets dn. Once both are set, the
reset clears them together, so with the inputs aligned both outputs carry a
short pulse of equal width. This pulse lets both pump switches turn fully on
before the reset, which keeps the detector free of a dead zone.

Each flip-flop has a master node (mu, md) and a slave node (qbu, qbd). The
master charges through three series PMOS (gated by rst, rs and the clock)
while the clock is low, and the reset discharges it. The slave is pulled low
on the rising clock edge through a two-high NMOS stack with the clock on top,
and pulled high by a wide PMOS whenever the master is low. A rising edge
therefore sets the flip-flop, and the reset clears it whatever the clock
level. The master holds its state while the clock is high and the slave while
the clock is low, so both nodes are dynamic for at most one clock period. In
standby, rst discharges both masters and blocks their charge path, which holds
every node statically and both outputs low.

The reset rs is a NOR of the two slave nodes followed by two inverters. The
NOR's PMOS stack is split into two halves with the input order swapped, so that
qbu and qbd see the same load. The path from a slave node through the reset
and back sets the output pulse width, 196 ps at typical and 257 ps at the slow
corner. The flip-flop output inverter (q) is sized to reach the rail before the
reset arrives, because a slower q made the width depend on which input came
last and added 19 ps to a 1 ns phase difference.

Each output has a complement for the pump's current-steering pair. up is taken
from q through two inverters, upb through an always-on transmission gate and
one inverter of the driver's size. The gate stands in for the first inverter,
and its size was chosen so that the two edges cross within 9 ps of each other
at every corner. The UP and DN halves are identical, and the device widths
were doubled from the first cut to bring the mismatch spread of the pulse
widths down to about 2 ps (one sigma).

2 Ports
-------

The ports are listed in the table below, in the order of the subcircuit.

=====  =========  ==========================================================
Port   Direction  Function
=====  =========  ==========================================================
ref    input      Reference clock, rising edge active, about 6 fF
fb     input      Divider output, rising edge active, about 6 fF
rst    input      Active high. Clears both flip-flops and holds up, dn low
up     output     High while the pump sources current
upb    output     Complement of up
dn     output     High while the pump sinks current
dnb    output     Complement of dn
vdd    supply     1.71 to 1.89 V
vss    supply     0 V
=====  =========  ==========================================================

Each output drives the pump switch gate and its route, taken as 15 fF until
the charge pump is drawn.

3 Measured Figures
------------------

All figures in this section come from the schematic (build/netlist/pfd.spice,
with wire loads), simulated by ``signoff sim signoff/pll.toml pfd --corner
typical``, ``--corner slow`` and ``--corner fast``, and by the crossings
``--corner slow --at temp=-40`` and ``--corner fast --at temp=125 --at
vdd=1.71``. The inputs are driven from pulse sources with 100 ps edges through
sky130_fd_sc_hd__buf_2 cells, one per input, at 50 MHz, and every output is
loaded with 15 fF. Edge times are taken at half supply on the third reference
cycle. The figures are defined as follows.

- reset_delay_ps and min_pulse_ps are the larger and the smaller of the up
  and dn pulse widths with ref and fb aligned.
- skew_ps is the up rising edge minus the dn rising edge with ref and fb
  aligned.
- complement_skew_ps is the largest offset between an edge of up or dn and
  the opposite edge of its complement.
- up_minus_dn_ps is the up pulse width minus the dn pulse width with fb 1 ns
  late, which must be 1000 ps within a few ps.
- rst_leak_v is the highest voltage on up or dn with rst high, from 1 ns
  after rst rises (while up is set) over the next three reference cycles.
- power_uw is the mean supply power at 50 MHz with the inputs aligned.
- ref_cap_ff is the charge drawn on ref by one rising edge, divided by the
  supply.

The results at each corner are given in the table below.

=========================  ===========  =========  =======  ==========  ===========  ========  ========  =======
Corner                     reset_delay  min_pulse  skew     complement  up_minus_dn  rst_leak  power_uw  ref_cap
=========================  ===========  =========  =======  ==========  ===========  ========  ========  =======
typical                    196.5        196.5      0.0      2.6         1001.5       0.02      61.4      6.0
slow (ss, 1.71 V, 125 C)   256.9        256.9      0.0      2.0         1001.7       0.03      57.5      6.1
fast (ff, 1.89 V, -40 C)   151.3        151.3      0.0      3.2         1001.5       0.02      66.0      6.0
slow, -40 C                240.7        240.7      0.0      8.2         1001.6       0.01      53.5      5.8
fast, 125 C, 1.71 V        195.9        195.9      0.0      4.5         1002.1       0.26      62.9      6.2
=========================  ===========  =========  =======  ==========  ===========  ========  ========  =======

Times are in ps, rst_leak in mV and ref_cap in fF. The reset delay meets its
limit of 350 ps at the slow corner, and the power is under a third of the
0.2 mW budget. skew_ps is zero because the two halves are identical in the
schematic.

4 Mismatch
----------

The mismatch spread comes from ``signoff sim signoff/pll.toml pfd --corner
typical --samples 16``, which runs the deck 16 times with the kit's mismatch
models. Two more figures of the deck are defined as follows.

- width_diff_ps is the up pulse width minus the dn pulse width with ref and fb
  aligned, each input from its own buffer. This is the static phase error that
  the detector and its input buffers add once the pump is trimmed to equal
  averaged on-times.
- own_width_diff_ps is the same difference on a fourth detector whose ref and
  fb share one sky130_fd_sc_hd__buf_4, so it belongs to the detector alone.

The spread over the 16 samples is given in the table below.

==================  ========  ========  ==========
Figure              Least     Greatest  Sigma
==================  ========  ========  ==========
width_diff_ps       -9.99     7.69      5.43
own_width_diff_ps   -4.45     1.59      1.87
skew_ps             -7.87     9.29      5.00
reset_delay_ps      195.5     205.0     3.01
==================  ========  ========  ==========

The detector alone stays inside the 10 ps given to the PFD and its input
path. Two minimum-drive buffers on the inputs take most of that allowance,
because their small devices add about 5 ps of spread. The cells that drive ref
and fb at the top level should therefore have wider devices
(sky130_fd_sc_hd__buf_8 or larger).
