Divider
=======

1 Design
--------

The feedback divider divides the oscillator clock (in) by a ratio of 8 to 31
set on ratio4 .. ratio0. It is a chain of four div23 cells in the usual modular
arrangement. Each cell divides its input by 2, or by 3 once in an output period
when its p input is high and its modin is asserted, and its modout drives the
modin of the cell before it. The first cell's modout is high for one input
period in every output period, and a kit flip-flop (sky130_fd_sc_hd__dfrtp_1)
retimes it to out. The first cell and this flip-flop are clocked by in through
a clock gate that is open whenever the divider runs, so every edge of out
follows a rising edge of in by the delay of the gate and one flip-flop, and out
is high for one input period.

For ratios of 16 and more all four cells count, and the division ratio is the
binary value of ratio4 .. ratio0. For ratios under 16 the fourth cell is held in
reset, and its modout, which is high in reset, makes the third cell the last
one of the chain. The ratio is then 8 plus the value of ratio2 .. ratio0, and
ratio3 is ignored, so codes 8 to 15 divide by the code and codes 0 to 7 divide
by the code plus 8.

The div23 cell holds two true single-phase clock flip-flops clocked by in. The
toggle flip-flop sets the next out to NOT (out OR (modout AND p)) and the
modulus flip-flop sets the next modout to out AND modin. Each flip-flop has a
clocked input stage that holds the logic, a precharged stage and an output
stage. The output stage stores the complement, and one inverter drives the port.
A separate static gate forms the swallow term from modout and p. The cell
therefore reads p on the input edge that ends its modout pulse, one input period
after modout rises, and not on the edge that starts it. In the chain this moves
the reading of every p bit to the output period that the bit sets, between the
output edge and seven input periods after it.

A load register of five kit flip-flops (sky130_fd_sc_hd__dfbbp_1) takes
ratio4 .. ratio0 on the rising edge of the third cell's modout, buffered by a
sky130_fd_sc_hd__buf_1. That edge comes four input periods before each rising
edge of out, after every bit of the ending period has been read and before the
first bit of the next one is. The registered ratio4 holds the fourth cell in
reset through a sky130_fd_sc_hd__nand2_1. The reset state of a cell (out low,
modout high) is the state that the fourth cell reaches on its own at the end of
every period it counts, so the hold and the release leave out and modout
unchanged. The fourth cell is released about four input periods before the first
output period that needs it, always from this one state, and is held again
about four input periods before the first period that does not.

While the cells are held every cell has out low and modout high, and every
node that holds state is driven, so the state holds with in stopped at either
level. The load register follows ratio4 .. ratio0 through its asynchronous set
and reset (a sky130_fd_sc_hd__nand2_1 and a sky130_fd_sc_hd__or2_1 on each bit),
and out is held low. A cell must leave reset while its clock is stopped, or
well away from a rising edge of it, because an edge close to the release can be
taken by some of the flip-flops and missed by others.

rst is asserted asynchronously and holds the cells at once. Its release is
retimed by in, because the logic releases rst on a reference edge while the
ring already runs (doc/notes/divider_release_retiming.rst). Three
sky130_fd_sc_hd__dfrtp_1 flip-flops, reset by rst and clocked by in, form the
release sequence. The second releases the cells and the load register through a
sky130_fd_sc_hd__inv_1, and the third opens the clock gate one period of in
later, so the cells leave reset while their clock is stopped. The first
flip-flop gives the second a whole period of in to settle when rst falls close
to an edge. The gate is a latch of four sky130_fd_sc_hd__nand2_1 cells that is
open while in is low, followed by a sky130_fd_sc_hd__nand2_1 and a
sky130_fd_sc_hd__inv_4, so the gated clock starts and stops only with a whole
high phase. On assertion the gate closes within half a period of in.

The first rising edge of the gated clock gives the first rising edge of out. It
follows the fourth rising edge of in after rst falls, or the third when rst
falls just after a rising edge, and the period that it starts has the ratio
present on the inputs when the cells left reset. With in stopped, the cells
stay held until in has run for two rising edges, and the gate stays closed for
one more.

A cell's reset relies on its modin being high, which the chain provides, since
every cell is reset with the others and modout is high in reset.

The ports of the div23 cell are listed in the table below.

=======  =========  =================================================================
Port     Direction  Function
=======  =========  =================================================================
in       input      Clock, counted on its rising edges
p        input      Divide by 3 once in the output period while high
modin    input      End of cycle from the next cell, tied high in the last cell
rst      input      Active high, holds out low and modout high (modin high)
modout   output     End of cycle, high for one period of in once in each output period
out      output     in divided by 2 or 3, clock of the next cell
vdd      supply     1.8 V
vss      supply     Ground
=======  =========  =================================================================

The ports of the divider (spice/divider.spice) are listed in the table below.

=================  =========  ===========================================================
Port               Direction  Function
=================  =========  ===========================================================
in                 input      Oscillator clock
ratio4 .. ratio0   input      Division ratio, binary, MSB first, 8 to 31
rst                input      Active high, holds the divider at once, loads the ratio, out low
out                output     Divided clock, rising edges a gate and a flip-flop after in
vdd                supply     1.8 V
vss                supply     Ground
=================  =========  ===========================================================

2 Timing Contract
-----------------

The modulator is clocked by the rising edge of out. It presents the next ratio
on ratio4 .. ratio0 0.2 to 1 ns after that edge and holds it until the next
rising edge of out. Counting the rising edges of out from k = 0, the rule is:

  The ratio present after rising edge k of out sets the length of the period from
  edge k + 1 to edge k + 2, in rising edges of in.

The load register takes the bus four input periods before edge k + 1, so the
ratio must have settled by then. With the modulator's shortest period of 9
input periods and in at 2 GHz, this leaves 2.5 ns of the 4.5 ns period for the
modulator, and 2 ns at ratio 8. Edge 0 is
the first rising edge of out after rst falls. It follows the fourth rising edge
of in after the fall, or the third when rst falls just after a rising edge, and
the period from edge 0 to edge 1 has the ratio present when rst fell, which the
modulator holds while it is reset with the divider. For the loop's phase measurement
the ratio asked for the period from edge j to edge j + 1 is therefore the value
presented after edge j - 1, and the value present at reset for j = 0.

3 Measured Figures
------------------

All figures in this section come from the schematic (build/netlist/div23.spice
with its wire loads, and spice/divider.spice with the kit cells), simulated by
``signoff sim signoff/pll.toml BENCH --corner CORNER`` for the benches
divider, divider_step, divider_release and div23, and at the crossings of
``make corners``, whose figures are listed in doc/corners.rst.

3.1 Divider Testbench
~~~~~~~~~~~~~~~~~~~~~

The divider testbench drives in from pulse sources through a
sky130_fd_sc_hd__inv_2 and a sky130_fd_sc_hd__inv_4, first at 720 MHz and then,
without a phase step, at 1.25 times the top band of the corner (1.5625 GHz at
1.8 V, 2.0 GHz at 1.89 V and 1.25 GHz at 1.71 V). out is loaded with 10 fF for
the PFD input and 10 fF of route. An Icarus Verilog pattern
(benches/divider_pattern.v) in an XSPICE d_cosim is clocked by out and drives the
ratio through XSPICE gates, bridges and sky130_fd_sc_hd__buf_1 cells, about
0.2 ns and 1 ns after the edge in turn. At 720 MHz it steps from 15 to 16 after
one to six periods of 15 and back, runs every ratio from 9 to 20 up and down,
steps from 9 to each of 16 to 20 and back, and jumps between 9 and 20. At the
top frequency it repeats the steps after one to three periods of 15, the run
from 9 to 20 and the jumps.
The post script counts the rising edges of in in every period of out and
compares the count with the ratio that was on the bus just before the edge that
starts the period. The figures are defined as follows.

- count_errors is the number of periods whose count differs from the ratio
  asked, over periods_checked periods, of which top_periods_checked run at the
  top frequency. ratios_covered is the number of different ratios asked.
- fourth_cell_spread_ps is the spread, over every step from 15 to 16 at one
  input frequency, of the delay from the input edge behind the output edge to
  the fourth cell's first rising out. It is a few ps when the fourth cell is
  always released from the same state, and a multiple of the input period if it
  is not.
- bus_delay_min_ns and bus_delay_max_ns are the first change of the bus after
  each rising edge of out, which checks the pattern against the modulator.
- load_setup_min_ns and load_hold_min_ns are the least time from the last
  change of the bus to the load register clock, and from that clock to the next
  change.
- power_mw is the mean supply power of the divider at 720 MHz.
- max_input_ghz comes from benches/div23.sp, in which two chains of two cells
  at ratios 6 and 7 take a clock swept from 1.0 to 3.4 GHz. It is the input
  frequency of the last output period before the first miscount, the lower of
  the two chains.

The results at each corner are given in the table below. Errors is
count_errors, Periods is periods_checked with top_periods_checked in brackets,
Top GHz is top_input_ghz, Spread is fourth_cell_spread_ps, Setup and Hold are
load_setup_min_ns and load_hold_min_ns, and Max GHz is max_input_ghz.

========================  ======  =============  =======  =========  ============  ========  =======  ========  =======
Corner                    Errors  Periods (top)  Top GHz  Spread ps  Bus delay ns  Setup ns  Hold ns  Power mW  Max GHz
========================  ======  =============  =======  =========  ============  ========  =======  ========  =======
typical                   0       103 (33)       1.5625   0.54       0.22 to 1.10  3.17      2.38     0.372     2.375
slow (ss, 1.71 V, 125 C)  0       103 (33)       1.25     0.36       0.26 to 1.14  4.19      2.94     0.341     1.994
fast (ff, 1.89 V, -40 C)  0       103 (33)       2.0      0.65       0.19 to 1.07  2.26      1.88     0.407     2.891
slow, -40 C               0       103 (33)       1.25     0.48       0.25 to 1.10  4.11      2.95     0.185     1.812
fast, 125 C, 1.71 V       0       103 (33)       1.25     0.46       0.21 to 0.98  5.51      1.63     0.208     2.477
========================  ======  =============  =======  =========  ============  ========  =======  ========  =======

The typical, slow and fast rows come from the divider as it stands, with the
clock gate. The two crossings were measured before the release was retimed,
when the testbench's own release about 1 ns before a rising edge of in reached
the cells directly. The crossing of slow process and -40 C used an earlier
version of the testbench, which made the same 0.2 ns and 1 ns bus delays inside
the Verilog module, and the crossing of fast process and 125 C predates the
load register's clock from the third cell (doc/notes/divider_load_clock.rst).

Every period was counted as asked at every corner, and ratios_covered is 12 (9
to 20) in every run. The fourth cell started the same way on all 11 steps from
15 to 16 to within a picosecond. The first cell counts correctly up to at least
1.4 times the top frequency of each corner, and the divider takes about a
fifth of its 2 mW budget. Its power at typical rose from 0.215 mW to 0.240 mW
with the retiming flip-flops and to 0.372 mW with the clock gate, whose
sky130_fd_sc_hd__inv_4 now drives the first cell's clock from the divider's
supply, a load that the testbench's clock buffer carried before.
The late bus changes reach 1.1 ns, a little later than the modulator's, which
only shortens the setup time of the load register.

3.2 Step Testbench
~~~~~~~~~~~~~~~~~~

benches/divider_step.sp is the divider testbench with a short pattern, built
from benches/divider_pattern.v with STEPS_ONLY, and the same post script. At
720 MHz it steps from 15 to 16 after one, two and three periods of 15 and back,
and at the top frequency after one and two. The bus changes 0.2 ns after the
output edge on some of these steps and 1 ns after it on others, in both
directions. Its figures are listed in the table below.

==========================  ======  =============  =======  =========  ============  ========  =======  ========
Corner                      Errors  Periods (top)  Top GHz  Spread ps  Bus delay ns  Setup ns  Hold ns  Power mW
==========================  ======  =============  =======  =========  ============  ========  =======  ========
typical                     0       20 (9)         1.5625   0.54       0.22 to 1.03  6.36      2.36     0.372
slow (ss, 1.71 V, 125 C)    0       20 (9)         1.25     0.29       0.26 to 1.07  8.19      2.95     0.342
fast (ff, 1.89 V, -40 C)    0       20 (9)         2.0      0.32       0.19 to 1.00  4.75      1.88     0.407
slow, -40 C                 0       20 (9)         1.25     0.39       0.25 to 1.06  8.11      2.96     0.320
fast, 125 C, 1.71 V         0       20 (9)         1.25     0.44       0.21 to 1.02  8.69      3.02     0.231
==========================  ======  =============  =======  =========  ============  ========  =======  ========

The typical, slow and fast rows and the crossing of slow process and -40 C
(``--at temp=-40`` at slow) come from the divider with the clock gate, and the
crossing of fast process and 125 C was measured before it was added. The
crossings of the passives against the devices give the figures of the slow and
fast rows exactly, because the divider holds no resistor or capacitor of the
kit.

The fault tests/faults/divider_late_release.patch, which releases the fourth
cell one output period late, is aimed at this testbench. Applied to a copy of
the repository with the clock gate, it gave count_errors = 5 over 23 periods at
typical, slow and fast, every first period of 16 after a period of 15 being
counted 8 input edges short.

3.3 Release Testbench
~~~~~~~~~~~~~~~~~~~~~

benches/divider_release.sp runs eight dividers from one 1 GHz clock, 1.25
times the top of the range, each with its own kit clock buffers, ratio (8, 9,
12, 15, 16, 17, 19 and 20) and reset buffer. rst falls 1/8 of a period of in
later in each, so the releases cover one whole period. The figures are defined
as follows.

- release_errors is the number of releases whose first two periods differ from
  the ratio, or after which out rose too early or too few times, over
  releases_checked releases.
- release_cycles_min and release_cycles_max are the rising edges of in from the
  fall of rst to the edge that gives the first rising edge of out, both
  included.
- release_delay_min_ns and release_delay_max_ns are the delays from the fall of
  rst to the first rising edge of out.
- clear_after_edge_min_ps and clear_before_edge_min_ps are the least times from
  the previous rising edge of in to the cells' release, and from it to the
  next rising edge.

The results are listed in the table below.

========================  ======  ========  ======  ============  ===========  ============
Corner                    Errors  Releases  Edges   Delay ns      After ps     Before ps
========================  ======  ========  ======  ============  ===========  ============
typical                   0       8         3 to 4  3.49 to 4.37  523.3        474.5
slow (ss, 1.71 V, 125 C)  0       8         3 to 4  3.66 to 4.54  701.3        295.2
fast (ff, 1.89 V, -40 C)  0       8         3 to 4  3.41 to 4.29  424.8        570.4
slow, -40 C               0       8         3 to 4  3.70 to 4.59  722.3        274.8
========================  ======  ========  ======  ============  ===========  ============

Errors is release_errors, Releases is releases_checked, Edges is
release_cycles_min to release_cycles_max, Delay is release_delay_min_ns to
release_delay_max_ns, and After and Before are clear_after_edge_min_ps and
clear_before_edge_min_ps.

Every first period was counted as asked at every corner. The gate blocks the
rising edge of in that Before is measured to and passes the next one, so the
cells leave reset at least Before plus one period of in ahead of the first edge
of their clock, 1.29 ns at the slow corner. A release that came a few
picoseconds after a rising edge of in was taken by the first flip-flop on that
edge, which gives the three-edge case. The divider retimed by two flip-flops
without the gate miscounted the first period of all eight releases at the slow
corner (doc/notes/divider_release_retiming.rst). The crossing of slow process
and -40 C was run with ``--at temp=-40`` at slow, and the crossings listed in
doc/corners.rst were measured on the divider without the gate.

With in at 1.25 times the top band of each corner (``--at fin=1.25e9`` at
slow, ``--at fin=1.5625e9`` at typical and ``--at fin=2e9`` at fast),
release_errors was also 0 at every corner, with 3 to 4 edges.

3.4 Run Times
~~~~~~~~~~~~~

The run times at typical of the divider with the clock gate, on this machine's
8 cores shared with other simulations, are listed in the table below.

=====================  ==========  ==========
Testbench              Wall        CPU
=====================  ==========  ==========
divider                16.4 min    16.0 min
divider_step           3.27 min    3.23 min
divider_release        3.37 min    3.37 min
=====================  ==========  ==========

The fault run of divider_step at typical, slow and fast, one after another,
took 10.8 min of wall time and 10.8 min of CPU, about 3.6 min of CPU a corner.
The divider testbench took 12.6 min of CPU at typical before the clock gate,
run alone. The fault on the divider testbench took 881 s of wall time at three
corners in the earlier clean run of CI.

3.5 Hold in Reset
~~~~~~~~~~~~~~~~~

The hold in reset rests on every state node being driven. It was checked once,
outside the testbenches and before the retiming, at the fast process, 125 C and
1.71 V, with in stopped high and then low for 20 us while rst was high, and no
output of any cell moved. The flip-flops of the release are static kit cells
held by their asynchronous reset, and the latch of the clock gate is built of
static kit cells. Mismatch, extracted layout and the closed loop were not run
on this block.
