* ---------------------------------------------------------------------------
* outbuf.spice : behavioural output buffer for loop debugging
* ---------------------------------------------------------------------------

.subckt outbuf in en out vdd vss
bdrive drive vss v = (v(en)>{vdd/2}?1:0) * {vdd}*0.5*(1+tanh(20*(v(in)-{vdd/2})))
rdrive drive out 200
.ends outbuf
