* ---------------------------------------------------------------------------
* cal_comparator.spice : behavioural latched comparator
* ---------------------------------------------------------------------------

.subckt cal_comparator inp inn az clk out ibias vdd vss
rbias ibias vss 60k
bdiff diff vss v = v(inp) - v(inn)
adiff [diff] [sign] cmp_sign
aclk [clk] [strobe] cmp_clock
alow low cmp_low
aflop sign strobe low low decision ndecision cmp_flop
aout [decision] [out] cmp_out

.model cmp_sign  adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model cmp_clock adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model cmp_low   d_pulldown
.model cmp_flop  d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p
.model cmp_out   dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends cal_comparator
