div23 speed testbench
* ---------------------------------------------------------------------------
* div23.sp : highest input frequency of the first 2/3 cell
* ---------------------------------------------------------------------------

.param vdd=1.8
.param fstart=1.0e9
.param fstop=3.4e9
.param tsweep=700n
.param rate={(fstop - fstart) / tsweep}

vdd  vdd  0 {vdd}
vdut vdut 0 {vdd}

* ---------------------------------------------------------------------------
* Clock swept from fstart to fstop, squared by kit inverters
* ---------------------------------------------------------------------------

bclk  clk_a 0 v={vdd / 2 * (1 + tanh(4 * sin(2 * pi * (fstart * time + rate * time * time / 2))))}
xck1  clk_a 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2

vrst  rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

* ---------------------------------------------------------------------------
* First two cells of the chain at ratios 6 and 7
* ---------------------------------------------------------------------------
* The second cell swallows in both, which makes a late modin from it show up
* as a miscount. At ratio 7 the first cell also divides by 3 once a period.

xc6a  in6 0   m6 rst o6 q6 vdut 0 div23
xc6b  q6  vdd vdd rst m6 r6 vdut 0 div23
xc7a  in7 vdd m7 rst o7 q7 vdut 0 div23
xc7b  q7  vdd vdd rst m7 r7 vdut 0 div23

* own clock buffer, route, retiming flop input and the third cell's clock input
xck6  clk_b 0 0 vdd vdd in6 sky130_fd_sc_hd__inv_4
xck7  clk_b 0 0 vdd vdd in7 sky130_fd_sc_hd__inv_4
cw_in6 in6 0 5f
cw_in7 in7 0 5f
cw_q6  q6  0 4f
cw_q7  q7  0 4f
cw_m6  m6  0 5f
cw_m7  m7  0 5f
cw_o6  o6  0 5f
cw_o7  o7  0 5f
cw_r6  r6  0 15f
cw_r7  r7  0 15f

.tran {1 / fstop / 40} {tsweep}

.control
run
set wr_vecnames
set wr_singlescale
wrdata div23_sweep.txt v(in6) v(o6) v(in7) v(o7)
.endc

.end
