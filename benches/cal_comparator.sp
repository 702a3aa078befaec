cal_comparator trip point after auto-zero
* ---------------------------------------------------------------------------
* cal_comparator.sp : trip point and noise of the calibration comparator
* ---------------------------------------------------------------------------

.param vdd=1.8
.param vcm={vdd-0.05}
.param trelease=0.6u  tstart=2.1u  tstep=80n  ndec=300
.param vlow=-150u     vhigh=150u  vover=5m
.param tend={tstart+ndec*tstep}
.param tstart2={tend+6u}
.param tend2={tstart2+ndec*tstep}
.csparam tstart={tstart} tstart2={tstart2} tstep={tstep} ndec={ndec} tend={tend}
.csparam tend2={tend2} tstop={tend2+20n} vsupply={vdd} vlow={vlow} vhigh={vhigh}

.option method=trap

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vdd     vdd   0 {vdd}
vcmp    vddc  0 {vdd}
vlogic  vddl  0 {vdd}

* The bias block makes 10 uA as 1.2 V across a res_high_po resistor, so this
* copy follows the same layer over corners.
vbg     bg    0     1.2
xrbias  bg    rb    0 sky130_fd_pr__res_high_po_0p35 L=119.6 mult=1 m=1
vsense  rb    0     0
fbias   vddc  ibias vsense 1

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* The ramps reach the pins through the averaging filter's own 100 kOhm and
* 10 pF, and the trip point is read at the pins, so the filter lag is not
* counted as offset. Between the two ramps the input swings by 5 mV either
* way, four times the modulator's rms ripple on the averages, to show that
* an overload leaves the stored offset alone.
vdiff   vd    0 pwl(0 0 {trelease+50n} 0 {trelease+1u} {vlow} {tstart} {vlow} {tend} {vhigh}
+ {tend+1u} {vover} {tend+2u} {-vover} {tend+3u} {vover} {tend+4u} {-vover} {tend+5u} {vlow}
+ {tstart2} {vlow} {tend2} {vhigh}) ac 1
bsrcp   sp    0 v = {vcm} + v(vd)/2
bsrcn   sn    0 v = {vcm} - v(vd)/2
rsrcp   sp    inp   100k
rsrcn   sn    inn   100k
cavgp   inp   0     10p
cavgn   inn   0     10p

* ---------------------------------------------------------------------------
* Logic drive
* ---------------------------------------------------------------------------
vazs    azs   0 pwl(0 {vdd} {trelease} {vdd} {trelease+60p} 0)
vclks   clks  0 pulse(0 {vdd} {tstart} 60p 60p 20n {tstep})
xbaz    azs   0 0 vddl vddl az  sky130_fd_sc_hd__buf_2
xbclk   clks  0 0 vddl vddl clk sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Comparator and its load
* ---------------------------------------------------------------------------
x1      inp inn az clk out ibias vddc 0 cal_comparator
cout    out   0 10f

.ic v(inp)={vcm} v(inn)={vcm}

.control
* first-stage noise while az is high, referred to the pins
* The source resistors are shorted for this because their own kT/C belongs
* to the averaging filter, not to the comparator.
alter rsrcp 1
alter rsrcn 1
op
ac dec 1 1k 1k
let gain1 = abs(v(x1.o1p) - v(x1.o1n))
set acplot = $curplot
noise v(x1.o1p,x1.o1n) vdiff dec 20 10k 1g
setplot noise2
let noise_uv = 1e6*onoise_total/{$acplot}.gain1
print noise_uv
alter rsrcp 100k
alter rsrcn 100k

tran 1n $&tstop
set tranplot = $curplot

* supply current of the comparator and its bias, strobes running
meas tran icmp avg i(vcmp) from=$&tstart to=$&tend2
let power_uw = -1e6*vsupply*icmp
print power_uw

linearize v(out) v(inp) v(inn)
set linplot = $curplot

* decisions, read 40 ns after each strobe, over both ramps
let vin = v(inp) - v(inn)
let dout = v(out)
let thigh = vsupply/2
foreach ramp 1 2
  let t0 = tstart
  if $ramp = 2
    let t0 = tstart2
  end
  let k = 0
  let flips = 0
  let kflip = -1
  let prev = 0
  let v0 = vlow
  let v1 = vhigh
  while k < ndec
    let idx = floor((t0 + k*tstep + 40n)/1n + 0.5)
    if dout[idx] > thigh
      if prev = 0
        let flips = flips + 1
        let v1 = vin[idx]
        let kflip = k
      end
      let prev = 1
    else
      if prev = 1
        let flips = flips + 1
      end
      let v0 = vin[idx]
      let prev = 0
    end
    let k = k + 1
  end
  if $ramp = 1
    let offset_uv = 1e6*(v0 + v1)/2
    let offset_abs_uv = abs(offset_uv)
    let tflip = t0 + kflip*tstep
    let nrise = kflip + 1
    print offset_uv offset_abs_uv flips
  else
    let overload_shift_uv = 1e6*(v0 + v1)/2 - offset_uv
    let flips_after = flips
    print overload_shift_uv flips_after
  end
end

* clk to out delay of the decision that trips on the first ramp
setplot $tranplot
let nrise = {$linplot}.nrise
let tflip = {$linplot}.tflip
let thigh = vsupply/2
meas tran decide_s trig v(clk) val=$&thigh rise=$&nrise targ v(out) val=$&thigh rise=1 td=$&tflip
let decide_ns = 1e9*decide_s
print decide_ns
.endc
.end
