* ---------------------------------------------------------------------------
* divider.spice : behavioural loadable down-counter divider, XSPICE gates
* ---------------------------------------------------------------------------

* Only one d_cosim instance can run in an ngspice process, and the modulator takes it, so this
* model is built of XSPICE gates. The ratio on the bus when a period ends sets the next period.
.subckt divider in ratio4 ratio3 ratio2 ratio1 ratio0 rst out vdd vss
ain [in rst ratio4 ratio3 ratio2 ratio1 ratio0] [clock clear n4 n3 n2 n1 n0] divider_in
xcount clock clear n4 n3 n2 n1 n0 pulse divider_counter
adac [pulse] [out] divider_out
.model divider_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model divider_out  dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends divider

* counter with digital ports, also used by the fitted oscillator of the loop bench
.subckt divider_counter clock clear n4 n3 n2 n1 n0 pulse
alow low divider_low

* terminal count, c = 1
aterm [c0 nc1 nc2 nc3 nc4] last divider_and
anload last keep divider_not

* borrow chain of the decrement
ab1 nc0 b1 divider_buf
ab2 [nc0 nc1] b2 divider_and
ab3 [nc0 nc1 nc2] b3 divider_and
ab4 [nc0 nc1 nc2 nc3] b4 divider_and
ax0 c0 d0 divider_not
ax1 [c1 b1] d1 divider_xor
ax2 [c2 b2] d2 divider_xor
ax3 [c3 b3] d3 divider_xor
ax4 [c4 b4] d4 divider_xor

* next state, load or decrement
al0 [last n0] l0 divider_and
ak0 [keep d0] k0 divider_and
ao0 [l0 k0] x0 divider_or
al1 [last n1] l1 divider_and
ak1 [keep d1] k1 divider_and
ao1 [l1 k1] x1 divider_or
al2 [last n2] l2 divider_and
ak2 [keep d2] k2 divider_and
ao2 [l2 k2] x2 divider_or
al3 [last n3] l3 divider_and
ak3 [keep d3] k3 divider_and
ao3 [l3 k3] x3 divider_or
al4 [last n4] l4 divider_and
ak4 [keep d4] k4 divider_and
ao4 [l4 k4] x4 divider_or

* count register, reset to the terminal count
af0 x0 clock clear low c0 nc0 divider_flop
af1 x1 clock low clear c1 nc1 divider_flop
af2 x2 clock low clear c2 nc2 divider_flop
af3 x3 clock low clear c3 nc3 divider_flop
af4 x4 clock low clear c4 nc4 divider_flop
aout last clock low clear pulse npulse divider_flop

.model divider_low  d_pulldown
.model divider_and  d_and rise_delay=1p fall_delay=1p
.model divider_or   d_or rise_delay=1p fall_delay=1p
.model divider_xor  d_xor rise_delay=1p fall_delay=1p
.model divider_not  d_inverter rise_delay=1p fall_delay=1p
.model divider_buf  d_buffer rise_delay=1p fall_delay=1p
.model divider_flop d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p
.ends divider_counter
