dhow-synth ring oscillator band table
* ---------------------------------------------------------------------------
* vco.sp : frequency over every band code and three control voltages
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
* Band bits and enables
* ---------------------------------------------------------------------------
* The band bits are rewritten as piecewise-linear steps before each run. A
* series resistor of about a kit buffer's output stands in for the driver.
vb5   b5in  0 pwl(0 0 1 0)
vb4   b4in  0 pwl(0 0 1 0)
vb3   b3in  0 pwl(0 0 1 0)
vb2   b2in  0 pwl(0 0 1 0)
vb1   b1in  0 pwl(0 0 1 0)
vb0   b0in  0 pwl(0 0 1 0)
venin enin  0 {vdd}

rb5   b5in  band5     1k
rb4   b4in  band4     1k
rb3   b3in  band3     1k
rb2   b2in  band2     1k
rb1   b1in  band1     1k
rb0   b0in  band0     1k
ren   enin  en        1k
reb   enin  ibias_en  1k
reo   enin  outbuf_en 1k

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
set wr_vecnames
set wr_singlescale

op
let supply = v(vdd)
let half = supply / 2
set high = $&supply
set vmid = $&half

* ---------------------------------------------------------------------------
* Timing of the sweeps
* ---------------------------------------------------------------------------
* Every control voltage is one transient in which the band code counts up
* from 0 to 63. After each step the ring is left for settle_ns, and two
* periods of out are then measured, an even count because the divider's load
* alternates from one period to the next. With 1 ns of settling a reading
* now and then fell up to 0.36 % low just after a step. A bank node that is
* let go floats up over some tens of ns and holds the reading about 0.1 % low,
* which no short wait removes and which is alike in neighbouring codes. The
* first code starts from the operating point and gets start_ns, where the
* tail nodes have settled to 0.01 %.
setplot new
set tabplot = $curplot
let band = vector(192)
let start_ns = 40
let settle_ns = 2.5
let edge_ns = 0.1
let periods = 2
let steps_cycle = 50

let vctrl = vector(192)
let freq = vector(192)
let duty = vector(192)
let margin_ns = vector(192)
let steps = vector(192)
let idd = vector(192)
let guess = vector(64)
let wait_ns = vector(64)
let wait_ns = 0 * wait_ns + settle_ns
let wait_ns[0] = start_ns
let row = 0

* ---------------------------------------------------------------------------
* Pilot run at 0.85 V
* ---------------------------------------------------------------------------
* Code 63 from the operating point, then code 0 from 20 ns, each read over
* two periods. They size the windows of the first sweep, where a period is
* taken as linear in the code because the bank is binary. A step of
* 12.5 ps keeps 50 steps a cycle up to 1.6 GHz.
foreach bit 5 4 3 2 1 0
  alter vb$bit pwl = [ 0 $high 20n $high 20.1n 0 ]
end
tran 12.5p 30n 0 12.5p
set runplot = $curplot
meas tran pa when v(out)=$vmid cross=1 td=8n
meas tran pb when v(out)=$vmid cross=5 td=8n
meas tran pc when v(out)=$vmid cross=1 td=24n
meas tran pd when v(out)=$vmid cross=5 td=24n
let slow_ns = 1e9 * (pb - pa) / 2
let fast_ns = 1e9 * (pd - pc) / 2
setplot $tabplot
let code = 0
while code < 64
  let guess[code] = 1.05 * ({$runplot}.fast_ns + ({$runplot}.slow_ns - {$runplot}.fast_ns) * code / 63)
  let code = code + 1
end
let fmax = 1.05e9 / {$runplot}.fast_ns
destroy $runplot

* ---------------------------------------------------------------------------
* Band table
* ---------------------------------------------------------------------------
* 0.85 V runs first, and its periods size the windows of 0.4 V (taken as
* 35 % longer) and 1.3 V (taken as equal). The 0.4 V step is sized for 90 %
* of the fastest code at 0.85 V, and the 1.3 V step for 105 % of that code
* extrapolated from the two runs before it. The post script fails the run if
* any point ends up under 50 steps a cycle or past its segment.
foreach volts 0.85 0.4 1.3
  alter vc dc = $volts

  * segment starts on a 10 ps grid, so that each prints exactly
  let begin_ns = vector(64)
  let stop_ns = 0
  let code = 0
  while code < 64
    let begin_ns[code] = stop_ns
    let stop_ns = stop_ns + wait_ns[code] + (periods + 1) * guess[code]
    let stop_ns = 0.01 * ceil(100 * stop_ns)
    let code = code + 1
  end

  * band bits as steps at the segment starts
  foreach bit 5 4 3 2 1 0
    let weight = 2^$bit
    set points = ( 0 0 )
    let code = 1
    while code < 64
      let now = floor(code / weight) - 2 * floor(code / (2 * weight))
      let before = floor((code - 1) / weight) - 2 * floor((code - 1) / (2 * weight))
      if now <> before
        let t1 = 1e-9 * begin_ns[code]
        let t2 = 1e-9 * (begin_ns[code] + edge_ns)
        let v1 = $high * before
        let v2 = $high * now
        set points = ( $points $&t1 $&v1 $&t2 $&v2 )
      end
      let code = code + 1
    end
    alter vb$bit pwl = [ $points ]
  end

  let tmax = 1 / (steps_cycle * fmax)
  let tstop = 1e-9 * stop_ns
  tran $&tmax $&tstop 0 $&tmax
  set runplot = $curplot

  * two periods, a rising edge and its falling edge, and the supply
  setplot $tabplot
  let code = 0
  while code < 64
    let window = 1e-9 * (begin_ns[code] + wait_ns[code])
    let tend = 1e-9 * stop_ns
    if code < 63
      let tend = 1e-9 * begin_ns[code + 1]
    end
    set window = $&window
    setplot $runplot
    let ta = 0
    let tb = 0
    let tr = 0
    let tf = 0
    meas tran ta when v(out)=$vmid cross=1 td=$window
    meas tran tb when v(out)=$vmid cross=5 td=$window
    meas tran tr when v(out)=$vmid rise=1 td=$window
    meas tran tf when v(out)=$vmid fall=1 td=tr
    meas tran ia avg i(vddv) from=ta to=tb
    let last = tb
    if tf > tb
      let last = tf
    end
    setplot $tabplot
    let period = ({$runplot}.tb - {$runplot}.ta) / periods
    let band[row] = code
    let vctrl[row] = $volts
    let freq[row] = 1 / period
    let duty[row] = 100 * ({$runplot}.tf - {$runplot}.tr) / period
    let margin_ns[row] = 1e9 * (tend - {$runplot}.last)
    let steps[row] = period / tmax
    let idd[row] = {$runplot}.ia
    let row = row + 1
    let code = code + 1
  end
  setplot $tabplot
  destroy $runplot

  * windows of the next sweep
  let first = row - 64
  if $volts = 0.85
    let code = 0
    while code < 64
      let guess[code] = 1.35e9 / freq[first + code]
      let code = code + 1
    end
    let f85 = freq[first]
    let fmax = 0.9 * 1.05 * f85
  end
  if $volts = 0.4
    let code = 0
    while code < 64
      let guess[code] = 1.05e9 / freq[code]
      let code = code + 1
    end
    let fmax = 1.05 * (2 * f85 - freq[first])
  end
end

wrdata vco_table.dat vctrl freq duty margin_ns steps

* ---------------------------------------------------------------------------
* Duty cycle over the table
* ---------------------------------------------------------------------------
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)

* ---------------------------------------------------------------------------
* Gain and power in the band nearest 720 MHz
* ---------------------------------------------------------------------------
* The band is read from the 0.85 V sweep, which also gives its frequency and
* supply current there. 0.8 and 0.9 V are separate runs from the operating
* point, each read over eight periods from 80 ns. Read at 30 ns, the start-up
* drift moved K' by up to 5 % between runs that differed only in their step.
let best = 0
let miss = 1e12
let row = 0
while row < 64
  let error = abs(freq[row] - 720e6)
  if error < miss
    let miss = error
    let best = row
  end
  let row = row + 1
end
let fcentre = freq[best]
let icentre = idd[best]

let bits = best
foreach bit 5 4 3 2 1 0
  let weight = 2^$bit
  if bits >= weight
    alter vb$bit pwl = [ 0 $high 1 $high ]
    let bits = bits - weight
  else
    alter vb$bit pwl = [ 0 0 1 0 ]
  end
end

let tmax = 1 / (steps_cycle * 1.1 * fcentre)
let tstop = 80n + 9.5 / fcentre
let fnear = vector(2)
let slot = 0
foreach volts 0.8 0.9
  alter vc dc = $volts
  tran $&tmax $&tstop 0 $&tmax
  set runplot = $curplot
  meas tran ta when v(out)=$vmid cross=1 td=80n
  meas tran tb when v(out)=$vmid cross=17 td=80n
  setplot $tabplot
  let fnear[slot] = 8 / ({$runplot}.tb - {$runplot}.ta)
  destroy $runplot
  let slot = slot + 1
end

let band_720 = best
let kprime_per_v = (fnear[1] - fnear[0]) / (0.1 * fcentre)
let power_mw = -1e3 * icentre * $high
print band_720 kprime_per_v power_mw duty_min_pct duty_max_pct
.endc

.end
