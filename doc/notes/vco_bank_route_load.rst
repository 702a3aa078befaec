Band Bank Made Non-Binary by the Route Load
===========================================

1 Failure
---------

A first bank of 1 x 1 um MIM units (2.65 fF) with one floating net per bit,
each carrying the 2 fF minimum wire load plus its route, could not meet the
2 % band step. A capacitance model of the bank gave steps of 3.5 to 4 % at the
major carries, and no choice of unit counts brought the largest under 2.3 %.

2 Cause
-------

While a switch is off, its floating net (MIM bottom plate and switch drain) is
in series with the MIM unit. A fixed 2 fF on the one-unit bit leaves that bit
with 52 % of its unit capacitance as a step, while the 32-unit bit, whose route
load is small against its units, switches 80 % of its capacitance. The bits
are then far from a 1:2:4 ratio.

3 Fix
-----

The bank is treated as an array of identical unit cells, each with its own MIM
unit, its own pair of switch fingers and its own 2 fF of local route. Bit k
stands for 2^k cells whose floating nets move together, so its net carries
2^(k+1) fF and its switch 2^(k+1) fingers of 0.42 um with the drain shared by
each pair. Every bit then switches the same fraction of its capacitance. The
larger off capacitance is paid for with a 1.5 x 1.5 um unit (5.4 fF), which
gives a 1.6 % largest step at typical with the whole range.
