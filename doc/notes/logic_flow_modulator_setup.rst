Modulator Setup Missed at the Slow Corner
=========================================

1 Failure
---------

The first routed run of the logic (``flow/run.sh``, RTL of da856cf) missed
setup at the slow corner. Timed by flow/sta.tcl with the SDC of section 8 of
doc/blocks/logic.rst, the worst slack was -1.00 ns at ratio[4] and -0.77 ns at
the modulator's offset register, both in the fdiv domain. The fast corner had
1.61 ns of setup slack, and the hold slack was positive at both corners.

2 Cause
-------

The port ratio was int_ratio plus the registered offset, so an adder stood
between the register and the port. At the slow corner its arrival was
3.93 ns after the fdiv edge at the pin (0.86 ns of tree, 0.86 ns from clock
to output, 1.95 ns of adder and 0.26 ns of output buffer) against 2.93 ns.
The offset register took the combiner, which adds stage 3's carry, the end of
a 16-bit adder, to five registered carries. Synthesis mapped those small sums
to the kit's full-adder cells, each 0.7 to 1.2 ns at the slow corner, and the
path arrived at 7.28 ns against 6.51 ns.

3 Attempts
----------

Attempt 1 registered the ratio itself. The five registered carries and
int_ratio give two candidate ratios early, and stage 3's carry selects one of
them into the register ratio_q. Until the first fdiv edge after reset the port
shows int_ratio, so the sequence at the port is unchanged. A run of
flow/run.sh with this RTL, timed by flow/sta.tcl, gave -0.41 ns at ratio_q[4]
at the slow corner. The candidate sums still ran through the full-adder cells
(6.89 ns against 6.48 ns), and ratio[3] missed by 0.04 ns through the select,
which run2 drives together with the enables of stage 2.

Attempt 2 left the stock adder map (ADDER_MAP_FILE) out of synthesis, so that
ABC maps the small sums and the adders to ordinary gates, and replaced the
port's select with an OR of ratio_q and int_ratio gated by run2. ratio_q is
zero exactly while run2 is low, so the two forms are equal. This is the
design of b249484, and the flow bench at f923c51 met every figure with
0.116 ns of setup slack at the slow corner, at the second accumulator's
16-bit sum (doc/blocks/logic.rst, section 8).

4 Checks
--------

The sequence of the new modulator was compared with that of da856cf in Icarus
over 2,000,000 fdiv cycles with a reset in about one of 1,024 cycles and a
new ratio and fraction under each reset, and the ratio at the port matched on
every cycle. tests/test_mash.py passed, and the ten cases of the logic bench
printed the same lines as with the modulator of da856cf.

5 Constraints
-------------

The same first run held every analog control to the release budget of
div_rst, 3 ns from the edge at the ref_clk pin, and band and trim missed it by
0.74 ns at the slow corner. Only the release of div_rst needs that budget,
because the divider's first edge must come before the PFD leaves reset, and
pfd_rst comes from the same tree as div_rst. The SDC therefore counts the
controls from the mean clock arrival, as it does the register port, with 8 ns
for every control and 3 ns for the release of div_rst. ratio is still counted
from the fdiv pin.
