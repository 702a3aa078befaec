* ---------------------------------------------------------------------------
* vco_buffer.spice : behavioural differential to CMOS buffer
* ---------------------------------------------------------------------------

.subckt vco_buffer inp inn out vdd vss
bdrive drive vss v = {vdd}*0.5*(1+tanh(20*(v(inp)-v(inn))/{vdd}))
rdrive drive out 100
.ends vco_buffer
