Divider Released on a Reference Edge
====================================

1 Failure
---------

The divider counts correctly only if its cells leave reset while their clock
is stopped, or far from a rising edge of it. An edge close to the release can
be taken by some flip-flops of the chain and missed by others. Because the ring
takes 12.6 to 16.3 ns from its enable to its first edge, the standby exit
enables the ring at least 40 ns before the release, and div_rst falls on a
reference edge while in runs at an unrelated phase. Nothing then kept the
release away from the edges of in.

A first fix retimed the release with two flip-flops clocked by in (section 4).
It passed at typical and fast, but at the slow corner the first period after
every release in benches/divider_release.sp was one input edge long, for
example 17 edges for ratio 16 and 10 for ratio 9, and release_errors was 8.

2 Cause
-------

The testbenches released rst about 0.3 of a period after a rising edge of in,
while in was high, and the block's rule was written from them. The logic in the
loop can only release rst on a reference edge.

The retimed release reached the cells a flip-flop delay and an inverter delay
after a rising edge of in, which is 0.70 ns at the slow corner and left 0.30 ns
before the next rising edge of the 1 GHz input. The counts are those of a first
cell that stays in its reset state over that edge while the output flip-flop,
released at the same time, already passes the reset state of mod0 to out. With
the input at 800 MHz (``--at fin=800e6``) and 0.55 ns left, the ratios with
ratio0 set (9 and 15) still failed, so at the slow corner a cell with its
swallow input set needs more than 0.55 ns from its release to the next rising
edge.

Any release timed by a flip-flop delay after an edge of in moves through the
period with the corner and the input frequency. At the slow corner that delay
is about two thirds of a 1 GHz period. A set flip-flop that drives the cells
without the inverter saves only one gate delay of it, and a flip-flop on the
falling edge would place the release at about the next rising edge at typical,
where the delay is 0.52 ns.

3 Fix
-----

The cells now leave reset while their clock is stopped. The chain's clock
(gated) is taken from in through a clock gate, and three
sky130_fd_sc_hd__dfrtp_1 flip-flops, reset by rst and clocked by in, sequence
the release. The second flip-flop releases the cells and the load register
through an inverter, as before, and the third opens the gate one period of in
later. The gate is a latch of four sky130_fd_sc_hd__nand2_1 cells, open while
in is low, followed by a sky130_fd_sc_hd__nand2_1 and a
sky130_fd_sc_hd__inv_4, so the gated clock always starts and stops with a
whole high phase. The kit's own clock gate cell was not used because the loop
and model benches take a fixed list of kit cells. The output flip-flop is
clocked by the gated clock too, so mod0 keeps the timing it had against the
clock of the first cell.

rst is still asserted asynchronously on the cells and the flip-flops, and the
gate closes within half a period of in. The first rising edge of out now
follows the fourth rising edge of in after rst falls, or the third when rst
falls just after a rising edge. The gate delays out by about 0.16 ns at
typical.

4 Results
---------

All figures come from the schematic, which is build/netlist/div23.spice
(netlisted from schematic/div23.sch with its wire loads) and
spice/divider.spice with the kit cells. They were simulated with
``signoff sim signoff/pll.toml divider_release --corner CORNER``, first on the
divider retimed by two flip-flops and then on the gated divider. The results
are listed in the table below.

==============  ========================  ======  ======  ============  ========  =========
Release         Corner                    Errors  Edges   Delay ns      After ps  Before ps
==============  ========================  ======  ======  ============  ========  =========
retimed         typical                   0       2 to 3  2.33 to 3.21  518.7     474.5
retimed         slow (ss, 1.71 V, 125 C)  8       2 to 3  2.44 to 3.31  697.2     299.3
retimed         fast (ff, 1.89 V, -40 C)  0       2 to 3  2.28 to 3.16  413.1     584.6
gated           typical                   0       3 to 4  3.49 to 4.37  523.3     474.5
gated           slow (ss, 1.71 V, 125 C)  0       3 to 4  3.66 to 4.54  701.3     295.2
gated           fast (ff, 1.89 V, -40 C)  0       3 to 4  3.41 to 4.29  424.8     570.4
==============  ========================  ======  ======  ============  ========  =========

Errors is release_errors over 8 releases, Edges is release_cycles_min to
release_cycles_max, Delay is release_delay_min_ns to release_delay_max_ns, and
After and Before are clear_after_edge_min_ps and clear_before_edge_min_ps.
Before is measured to the next rising edge of in, which the gate still
blocks. The first edge of the gated clock comes one period of in later, so at
the slow corner the cells leave reset at least 1.29 ns before their first
clock edge, where the retimed divider left them 0.30 ns.

With in at 1.25 times the top band of each corner (``--at fin=1.25e9`` at
slow, ``--at fin=1.5625e9`` at typical and ``--at fin=2e9`` at fast),
release_errors was also 0 at every corner, with 3 to 4 edges.
