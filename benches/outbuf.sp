outbuf testbench
* ---------------------------------------------------------------------------
* outbuf.sp : edges, duty cycle, delay and power into 200 fF
* ---------------------------------------------------------------------------

.param vdd=1.8
.param tper=1.25n
.param tper720=1.3889n
.param tedge=80p
.param trim=0

vdd  vdd  0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
ven  en   0 {vdd}
voff off  0 0

* ---------------------------------------------------------------------------
* Stimulus, one kit buffer for each buffer under test
* ---------------------------------------------------------------------------
* The kit buffer adds about 2 % of duty cycle, so the source width is
* trimmed once by the first run to bring in itself to 50 %.
vs1 s1 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tper/2-tedge-trim} {tper})
vs2 s2 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tper/2-tedge-trim} {tper})
vs3 s3 0 pulse(0 {vdd} 0.53n {tedge} {tedge} {tper720/2-tedge-trim*tper720/tper} {tper720})

xb1 s1 0 0 vdd vdd b1  sky130_fd_sc_hd__buf_2
vm1 b1 in1 0
xb2 s2 0 0 vdd vdd in2 sky130_fd_sc_hd__buf_2
xb3 s3 0 0 vdd vdd in3 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Buffers: 800 MHz enabled, 800 MHz disabled, 720 MHz enabled
* ---------------------------------------------------------------------------
x1 in1 en  out1 vdd1 0 outbuf
x2 in2 off out2 vdd2 0 outbuf
x3 in3 en  out3 vdd3 0 outbuf

cl1 out1 0 200f
cl2 out2 0 200f
cl3 out3 0 200f

.control
set num_threads=1

* input duty cycle trim
tran 1p 8n 0 2p
let vh = v(vdd)[0] / 2
meas tran ir1 when v(in1)=$&vh rise=1 td=5n
meas tran if1 when v(in1)=$&vh fall=1 td=$&ir1
meas tran ir2 when v(in1)=$&vh rise=2 td=5n
let trim = (if1 - ir1) - (ir2 - ir1) / 2
alterparam trim = $&trim
reset

tran 1p 12n 0 2p
let vh = v(vdd)[0] / 2
let vlo = v(vdd)[0] * 0.1
let vhi = v(vdd)[0] * 0.9

* edges
meas tran trise trig v(out1) val=$&vlo rise=1 td=5n targ v(out1) val=$&vhi rise=1 td=5n
meas tran tfall trig v(out1) val=$&vhi fall=1 td=5n targ v(out1) val=$&vlo fall=1 td=5n
let rise_ps = trise * 1e12
let fall_ps = tfall * 1e12
print rise_ps fall_ps

* duty cycle of one period, in and out
meas tran ir1 when v(in1)=$&vh  rise=1 td=5n
meas tran if1 when v(in1)=$&vh  fall=1 td=$&ir1
meas tran ir2 when v(in1)=$&vh  rise=2 td=5n
meas tran or1 when v(out1)=$&vh rise=1 td=$&ir1
meas tran of1 when v(out1)=$&vh fall=1 td=$&or1
meas tran or2 when v(out1)=$&vh rise=1 td=$&ir2
let duty_in_pct = 100 * (if1 - ir1) / (ir2 - ir1)
let duty_pct = 100 * (of1 - or1) / (or2 - or1)
print duty_in_pct duty_pct

* delay, mean of the rising and falling edges
let delay_ps = 1e12 * ((or1 - ir1) + (of1 - if1)) / 2
print delay_ps

* power over four periods
meas tran i800 avg i(vdd1) from=5n to=10n
meas tran i720 avg i(vdd3) from=5.5856n to=11.1411n
let power_mw = -1e3 * i800 * v(vdd)[0]
let power_720_mw = -1e3 * i720 * v(vdd)[0]
print power_mw power_720_mw

* input load, charge drawn on one rising edge
let t0 = ir1 - 200p
let t1 = ir1 + 400p
meas tran qin integ i(vm1) from=$&t0 to=$&t1
let in_cap_ff = 1e15 * qin / v(vdd)[0]
print in_cap_ff

* disabled buffer
meas tran vout2 max v(out2) from=1n to=12n
meas tran g2max max v(x2.g2) from=1n to=12n
meas tran g2min min v(x2.g2) from=1n to=12n
let out_low_v = vout2
let off_swing_mv = 1e3 * (g2max - g2min)
print out_low_v off_swing_mv
.endc

.end
