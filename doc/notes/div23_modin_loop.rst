First Cell Took modin a Period Late
===================================

1 Failure
---------

The first cut of div23 miscounted at 1.6 GHz at typical. With ratio 21 on a
chain of four cells the output period averaged 13.7 input periods, because the
first cell's modout pulsed twice in some output periods.

2 Cause
-------

The first cell must see the second cell's modout within one input period of its
own out rising. The path runs from in through the first cell's clock to out,
through the second cell's clock to modout, and into the first cell's modulus
input stage. In the first cut out came from the output stage through two
inverters, and the modulus input stage took a static copy of out two inverters
further on. That copy of out rose 278 ps after in and the second cell's modout
changed 222 ps after that, which left 125 ps of the 625 ps period for the input
stage, too little.

3 Fix
-----

Each flip-flop now stores the complement in its output stage and drives out or
modout through a single inverter. The input stages are two-input NAND gates, and
the swallow term is a separate static gate that has a whole period to settle.
The input stage PMOS devices are 1.5 um wide. At typical out now rises 200 ps
after in and the second cell's modout 155 to 175 ps after that, and the cell
counts correctly up to 2.375 GHz.
