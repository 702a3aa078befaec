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
* Static logic levels
* ---------------------------------------------------------------------------
* Band bits and enables only change between runs, so a series resistor of
* about a kit buffer's output stands in for the driver.
vb5   b5in  0 0
vb4   b4in  0 0
vb3   b3in  0 0
vb2   b2in  0 0
vb1   b1in  0 0
vb0   b0in  0 0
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
* Band table
* ---------------------------------------------------------------------------
* Each run starts from the operating point, where the ring sits balanced
* until numerical noise tips it, within three or four periods. The bias and
* tail nodes then settle for about 10 ns more, so the three measured periods
* start 10 ns plus three periods in. The first code of a sweep gets a long
* window, every later one is sized from the code before it, at 50 steps a
* cycle of that faster band.
setplot new
set tabplot = $curplot
let band = vector(192)
let vctrl = vector(192)
let freq = vector(192)
let row = 0
let duty_min_pct = 100
let duty_max_pct = 0

foreach volts 0.4 0.85 1.3
  alter vc dc = $volts
  let fprev = 1.6e9
  let tstop = 30n
  let tmeas = 18n
  let code = 0
  while code < 64
    let bits = code
    foreach bit 5 4 3 2 1 0
      let weight = 2^$bit
      if bits >= weight
        alter vb$bit dc = $high
        let bits = bits - weight
      else
        alter vb$bit dc = 0
      end
    end
    let tmax = 1 / (50 * fprev)
    set window = $&tmeas
    tran $&tmax $&tstop 0 $&tmax
    set runplot = $curplot
    meas tran tfirst when v(out)=$vmid rise=1 td=$window
    meas tran tlast  when v(out)=$vmid rise=4 td=$window
    meas tran tfall1 when v(out)=$vmid fall=1 td=$window
    meas tran tfall2 when v(out)=$vmid fall=2 td=$window
    let fcode = 3 / (tlast - tfirst)
    let thigh = tfall1 - tfirst
    if tfall1 < tfirst
      let thigh = tfall2 - tfirst
    end
    let dcode = 100 * thigh * fcode
    setplot $tabplot
    let band[row] = code
    let vctrl[row] = $volts
    let freq[row] = {$runplot}.fcode
    let fprev = freq[row]
    let duty = {$runplot}.dcode
    if duty < duty_min_pct
      let duty_min_pct = duty
    end
    if duty > duty_max_pct
      let duty_max_pct = duty
    end
    destroy $runplot
    let tstop = 10n + 7.5 / fprev
    let tmeas = 10n + 3 / fprev
    let row = row + 1
    let code = code + 1
  end
end

wrdata vco_table.dat vctrl freq

* ---------------------------------------------------------------------------
* Gain and power in the band nearest 720 MHz
* ---------------------------------------------------------------------------
let best = 0
let miss = 1e12
let row = 64
while row < 128
  let error = abs(freq[row] - 720e6)
  if error < miss
    let miss = error
    let best = band[row]
  end
  let row = row + 1
end

let bits = best
foreach bit 5 4 3 2 1 0
  let weight = 2^$bit
  if bits >= weight
    alter vb$bit dc = $high
    let bits = bits - weight
  else
    alter vb$bit dc = 0
  end
end

let fguess = 720e6
let tmax = 1 / (60 * fguess)
let tstop = 10n + 10 / fguess
let tmeas = 10n + 4 / fguess
let fnear = vector(3)
let inear = vector(3)
let slot = 0
foreach volts 0.8 0.9 0.85
  alter vc dc = $volts
  set window = $&tmeas
  tran $&tmax $&tstop 0 $&tmax
  set runplot = $curplot
  meas tran tfirst when v(out)=$vmid rise=1 td=$window
  meas tran tlast  when v(out)=$vmid rise=4 td=$window
  meas tran idd avg i(vddv) from=tfirst to=tlast
  let fcode = 3 / (tlast - tfirst)
  setplot $tabplot
  let fnear[slot] = {$runplot}.fcode
  let inear[slot] = {$runplot}.idd
  destroy $runplot
  let slot = slot + 1
end

let band_720 = best
let kprime_per_v = (fnear[1] - fnear[0]) / (0.1 * fnear[2])
let power_mw = -1e3 * inear[2] * $high
print band_720 kprime_per_v power_mw duty_min_pct duty_max_pct
.endc

.end
