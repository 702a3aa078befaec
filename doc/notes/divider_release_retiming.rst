Divider Released on a Reference Edge
====================================

1 Failure
---------

The divider counts correctly only if its reset falls while in is stopped, or
far from a rising edge of in. An edge close to the release can be taken by
some flip-flops of the chain and missed by others. Because the ring takes 12.6
to 16.3 ns from its enable to its first edge, the standby exit now enables the
ring at least 40 ns before the release, and div_rst falls on a reference edge
while in runs at an unrelated phase. Nothing then kept the release away from
the edges of in.

2 Cause
-------

The testbenches released rst about 0.3 of a period after a rising edge of in,
while in was high, and the block's rule was written from them. The logic in the
loop can only release rst on a reference edge.

3 Fix
-----

The divider retimes its own release. Two sky130_fd_sc_hd__dfrtp_1 flip-flops,
reset by rst and clocked by in with their input tied high, release the cells
through an inverter a clock-to-output delay after a rising edge of in. rst is
still asserted asynchronously. The first rising edge of out now follows the
second or third rising edge of in after rst falls.

In benches/divider_release.sp, with eight releases spread over one period of a
1 GHz input, every first period is counted as asked at typical and fast, and
the cells leave reset at least 470 ps from any rising edge of in at typical.

4 Open Point
------------

At the slow corner the retimed release reaches the cells about 0.70 ns after a
rising edge of in, while in is low. There the first period after the release is
one input edge long for every ratio at 1 GHz, and for the ratios with ratio0 set
(9 and 15) at 800 MHz, where the next edge is still 0.55 ns away. Every later
period is right. The previous divider, released directly at eight phases of an
800 MHz input in the same testbench at the slow corner, miscounted the first
period when rst fell 0.29 ns or less before a rising edge (ratios 17 and 8), and
counted right from 0.45 ns before an edge to 0.18 ns after one. A cell with its
swallow input set therefore needs more than 0.55 ns from its release to the
next rising edge at the slow corner. The release still has to reach the cells
earlier in the period at every corner, for example through a set flip-flop that
drives the cells without the inverter, or with the chain's clock gated off
while the cells leave reset.
