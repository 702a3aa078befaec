divider step testbench
* ---------------------------------------------------------------------------
* divider_step.sp : steps from 15 to 16 and back at two input frequencies
* ---------------------------------------------------------------------------

.param vdd=1.8
.param flow=720e6

* 1.25 times the ring's top band at the corner, which the supply tells apart
.param ftop={vdd > 1.85 ? 2.0e9 : (vdd > 1.75 ? 1.5625e9 : 1.25e9)}
.param tlow={1/flow}
.param ttop={1/ftop}

* Input cycles spent on reset and on the two parts of divider_pattern.v, built
* with STEPS_ONLY
.param reset_cycles=8
.param part1_cycles=169
.param part2_cycles=108
.param tstart=2n
.param tswitch={tstart + (reset_cycles + part1_cycles) * tlow}
.param tstop={tswitch + (part2_cycles + 40) * ttop}

.include $ROOT/spice/divider.spice

vdd  vdd  0 {vdd}
vdiv vdiv 0 {vdd}

* ---------------------------------------------------------------------------
* Clock, 720 MHz then the top frequency without a phase step
* ---------------------------------------------------------------------------

vlow  clk_a 0     pulse(0 {vdd} {tstart}  60p 60p {tlow/2-60p} {tlow} {reset_cycles+part1_cycles})
vtop  clk_b clk_a pulse(0 {vdd} {tswitch} 40p 40p {ttop/2-40p} {ttop} {part2_cycles+40})
xck1  clk_b 0 0 vdd vdd clk_c sky130_fd_sc_hd__inv_2
xck2  clk_c 0 0 vdd vdd in    sky130_fd_sc_hd__inv_4
cw_in in 0 10f

* ---------------------------------------------------------------------------
* Reset, released while in is high
* ---------------------------------------------------------------------------

vrst  rst_a 0 pwl(0 {vdd} {tstart+4.3*tlow} {vdd} {tstart+4.3*tlow+50p} 0)
xrst  rst_a 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1
cw_rst rst 0 10f

* ---------------------------------------------------------------------------
* Divider, loaded by the PFD input
* ---------------------------------------------------------------------------

xdut  in r4 r3 r2 r1 r0 rst out vdiv 0 divider
cpfd  out 0 10f
cw_out out 0 10f

* ---------------------------------------------------------------------------
* Ratio pattern clocked by out, as the modulator is
* ---------------------------------------------------------------------------

aout     [out] [out_d] out_bridge
apattern [out_d] [e4 e3 e2 e1 e0 l4 l3 l2 l1 l0] pattern
ad4      l4 k4 late
ad3      l3 k3 late
ad2      l2 k2 late
ad1      l1 k1 late
ad0      l0 k0 late
ax4      [e4 k4] d4 join
ax3      [e3 k3] d3 join
ax2      [e2 k2] d2 join
ax1      [e1 k1] d1 join
ax0      [e0 k0] d0 join
aratio   [d4 d3 d2 d1 d0] [s4 s3 s2 s1 s0] ratio_bridge

.model out_bridge   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model pattern      d_cosim simulation="ivlng" sim_args=["divider_step_pattern"] delay=40p
.model late         d_buffer rise_delay=0.8n fall_delay=0.8n
.model join         d_xor rise_delay=1p fall_delay=1p
.model ratio_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=80p t_fall=80p

xb4   s4 0 0 vdd vdd r4 sky130_fd_sc_hd__buf_1
xb3   s3 0 0 vdd vdd r3 sky130_fd_sc_hd__buf_1
xb2   s2 0 0 vdd vdd r2 sky130_fd_sc_hd__buf_1
xb1   s1 0 0 vdd vdd r1 sky130_fd_sc_hd__buf_1
xb0   s0 0 0 vdd vdd r0 sky130_fd_sc_hd__buf_1
cw_r4 r4 0 10f
cw_r3 r3 0 10f
cw_r2 r2 0 10f
cw_r1 r1 0 10f
cw_r0 r0 0 10f

.tran {ttop / 20} {tstop}

.control
shell iverilog -DSTEPS_ONLY -o divider_step_pattern $ROOT/benches/divider_pattern.v
run
set wr_vecnames
set wr_singlescale
wrdata divider_edges.txt v(in) v(out) v(r4) v(r3) v(r2) v(r1) v(r0) v(xdut.load) v(xdut.q3) i(vdiv)
.endc

.end
