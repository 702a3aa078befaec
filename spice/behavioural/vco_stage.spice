* ---------------------------------------------------------------------------
* vco_stage.spice : behavioural inverting differential delay stage
* ---------------------------------------------------------------------------

.subckt vco_stage inp inn outp outn band5 band4 band3 band2 band1 band0 vbp vbn vdd vss
.param gain=6 conductance=7e-4 load=100f

* band code, a higher code is slower
bcode code vss v = (v(band5)>{vdd/2}?32:0) + (v(band4)>{vdd/2}?16:0) + (v(band3)>{vdd/2}?8:0)
+                + (v(band2)>{vdd/2}?4:0)  + (v(band1)>{vdd/2}?2:0)  + (v(band0)>{vdd/2}?1:0)
rcode code vss 1meg

* first-order lag toward a limited inverted input
bp vss outp i = {conductance}*v(vbn)/(1+0.012*v(code)) * ({vdd/2}*(1-tanh({gain}*(v(inp)-v(inn))/{vdd})) - v(outp))
bn vss outn i = {conductance}*v(vbn)/(1+0.012*v(code)) * ({vdd/2}*(1+tanh({gain}*(v(inp)-v(inn))/{vdd})) - v(outn))
cp outp vss {load}
cn outn vss {load}

* keeps the outputs defined while the ring is stopped
rp outp vss 1g
rn outn vss 1g
.ends vco_stage
