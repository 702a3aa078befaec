dhow-synth ring oscillator at one band
* ---------------------------------------------------------------------------
* vco_quick.sp : start-up, enable, frequency and duty cycle at one band
* ---------------------------------------------------------------------------

.param vdd=1.8
.include spice/vco.spice

vdd   vdd   0 {vdd}
vddv  vddv  0 {vdd}
vddl  vddl  0 {vdd}

* ---------------------------------------------------------------------------
* Bias block and its other consumers
* ---------------------------------------------------------------------------
xbias ibias_en ibias_cp ibias_vco ibias_cmp vref vdd 0 bias
xdcp  ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 w=2   l=1.5 nf=1
xdcmp ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1
cref  vref 0 10f
cwib  ibias_vco 0 10f

* ---------------------------------------------------------------------------
* Logic drivers
* ---------------------------------------------------------------------------
* Band 22 sits near 720 MHz at 0.85 V at typical. en is low at the
* operating point, rises at 5 ns, falls at 60 ns and rises again at 100 ns.
vb5   b5in  0 0
vb4   b4in  0 {vdd}
vb3   b3in  0 0
vb2   b2in  0 {vdd}
vb1   b1in  0 {vdd}
vb0   b0in  0 0
vtog  togin 0 pwl(0 0 5n 0 5.1n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
vhi   hiin  0 {vdd}

xbb5  b5in  0 0 vdd vdd band5     sky130_fd_sc_hd__buf_1
xbb4  b4in  0 0 vdd vdd band4     sky130_fd_sc_hd__buf_1
xbb3  b3in  0 0 vdd vdd band3     sky130_fd_sc_hd__buf_1
xbb2  b2in  0 0 vdd vdd band2     sky130_fd_sc_hd__buf_1
xbb1  b1in  0 0 vdd vdd band1     sky130_fd_sc_hd__buf_1
xbb0  b0in  0 0 vdd vdd band0     sky130_fd_sc_hd__buf_1
xben  togin 0 0 vdd vdd en        sky130_fd_sc_hd__buf_1
xbeb  hiin  0 0 vdd vdd ibias_en  sky130_fd_sc_hd__buf_1
xbeo  hiin  0 0 vdd vdd outbuf_en sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* Control voltage through the filter's output section (R3, C3)
* ---------------------------------------------------------------------------
vc    vcset 0 0.85
rf3   vcset vtune 5k
cf3   vtune 0 2p

* ---------------------------------------------------------------------------
* Oscillator and its loads
* ---------------------------------------------------------------------------
xvco  vtune en ibias_vco band5 band4 band3 band2 band1 band0 out vddv 0 vco

* first divider cell dividing by 2, its outputs loaded as by the next cell
cwdiv out 0 10f
xdiv  out 0 vddl 0 divmod divout vddl 0 div23
cwdm  divmod 0 5f
cwdo  divout 0 10f

* output buffer into the 200 fF pad load
cwob  out 0 10f
xob   out outbuf_en clk_out vddl 0 outbuf
cpad  clk_out 0 200f

.control
option method=trap

op
let supply = v(vdd)
let half = supply / 2
set high = $&supply
set vmid = $&half

* ---------------------------------------------------------------------------
* Start from the operating point with en held high
* ---------------------------------------------------------------------------
alter @vtog[pwl] = [ 0 $high 1 $high ]
tran 10p 40n 0 10p
meas tran tstart  when v(out)=$vmid rise=1
meas tran tfirst  when v(out)=$vmid rise=1 td=25n
meas tran tlast   when v(out)=$vmid rise=6 td=25n
meas tran tdown   when v(out)=$vmid fall=1 td=tfirst
meas tran idd avg i(vddv) from=tfirst to=tlast
let start_op_ns = 1e9 * tstart
let freq_mhz = 5e-6 / (tlast - tfirst)
let duty_pct = 100 * (tdown - tfirst) / ((tlast - tfirst) / 5)
let power_mw = -1e3 * idd * $high
print start_op_ns freq_mhz duty_pct power_mw
destroy

* ---------------------------------------------------------------------------
* Start from en, stop, restart
* ---------------------------------------------------------------------------
* start_en_ns and restart_en_ns run from each rising edge of en to the
* first rising edge at out. stop_ns runs from the falling edge of en to the
* last edge at out before en rises again, where out is held from 99 ns on.
alter @vtog[pwl] = [ 0 0 5n 0 5.1n $high 60n $high 60.1n 0 100n 0 100.1n $high ]
tran 10p 160n 0 10p
meas tran ten      when v(en)=$vmid rise=1
meas tran tup      when v(out)=$vmid rise=1 td=5n
meas tran toff     when v(en)=$vmid fall=1
meas tran vhold    find v(out) at=99n
let outheld = v(out) * (time lt 99n) + vhold * (time ge 99n)
meas tran tquiet   when outheld=$vmid cross=LAST td=60n
meas tran tren     when v(en)=$vmid rise=2
meas tran tre      when v(out)=$vmid rise=1 td=tren
let start_en_ns = 1e9 * (tup - ten)
let stop_ns = 1e9 * (tquiet - toff)
let restart_en_ns = 1e9 * (tre - tren)
print start_en_ns stop_ns restart_en_ns
.endc

.end
