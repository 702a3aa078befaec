* ---------------------------------------------------------------------------
* cal_filter.spice : behavioural UP and DN averages
* ---------------------------------------------------------------------------

.subckt cal_filter up dn chop zero avg_a avg_b vdd vss
* inverting, as the transistor cell, so the averages sit just below vdd
bsa srca vss v = {vdd} - (v(zero)>{vdd/2} ? v(up) : (v(chop)>{vdd/2} ? v(dn) : v(up)))
bsb srcb vss v = {vdd} - (v(zero)>{vdd/2} ? v(up) : (v(chop)>{vdd/2} ? v(up) : v(dn)))
ra srca avg_a 100k
rb srcb avg_b 100k
ca avg_a vss 10p
cb avg_b vss 10p
.ends cal_filter
