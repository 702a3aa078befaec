Band Step Over Budget at the Slow Corner
========================================

1 Failure
---------

The largest band step at 0.85 V is 2.16 % at the slow corner and -40 C
against the 2 % budget (``signoff sim signoff/pll.toml vco --corner slow --at
temp=-40``, schematic). The steps over 2 % are those of the first 15 codes,
where the total node capacitance is least.

2 Cause
-------

At the cap-high corner the MIM unit is about 27 % larger than at typical,
while the device capacitance of the ring nodes grows far less, so each unit
is a larger share of the node.

3 Attempt
---------

The bank unit was cut from 1.5 x 1.5 um to 1.4 x 1.4 um (about 12 % less
capacitance) on a copy of vco_stage, and the vco bench was run on that copy
at the slow corner and -40 C. The largest step fell to 1.90 %, the top rose
from 921 to 939 MHz, the bottom from 226 to 256 MHz, and the least overlap
stayed at 42.8 %. The frequency of every band rose as well, by 3.3 % at
band 5 (the band nearest 720 MHz there, which moved to band 7), 7.1 % at
band 22 and 12.6 % at band 63.

4 Status
--------

The change was not taken into the tree, because it moves the oscillator at
the loop's preset band by more than a few percent and every preset and
fitted figure of the loop would have to be made again. The smaller unit
remains the way to meet the budget, and it fits the range: f_low has room to
rise at every corner. It is best made together with the drawn ring, when
the bank and the loop presets are measured again anyway.
