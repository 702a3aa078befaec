* ---------------------------------------------------------------------------
* bias.spice : ideal bias currents and reference for loop debugging
* ---------------------------------------------------------------------------

.subckt bias en ibias_cp ibias_vco ibias_cmp vref vdd vss
bcp  vdd ibias_cp  i = 16u * (v(en)>{vdd/2}?1:0)
bvco vdd ibias_vco i = 50u * (v(en)>{vdd/2}?1:0)
bcmp vdd ibias_cmp i = 10u * (v(en)>{vdd/2}?1:0)
eref ref vss vol = 0.85 * (v(en)>{vdd/2}?1:0)
rref ref vref 1k
.ends bias
