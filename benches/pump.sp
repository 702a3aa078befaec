dhow-synth charge pump mismatch after trim
* ---------------------------------------------------------------------------
* pump.sp : UP and DN currents over vcp after a trim search
* ---------------------------------------------------------------------------

.param vdd=1.8

vdd   vdd   0 {vdd}
vdda  vdda  0 {vdd}

* ---------------------------------------------------------------------------
* Bias block and its other consumers
* ---------------------------------------------------------------------------
xbias vdd ibias ibias_vco ibias_cmp vref vdd 0 bias

* Diode loads in place of the oscillator and comparator inputs
xdv   ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
xdc   ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4  l=1 nf=1
cref  vref 0 160p

* ---------------------------------------------------------------------------
* Logic drivers
* ---------------------------------------------------------------------------
vupin  upin  0 0
vupbin upbin 0 {vdd}
vdnin  dnin  0 0
vdnbin dnbin 0 {vdd}
vt5    t5in  0 0
vt4    t4in  0 0
vt3    t3in  0 0
vt2    t2in  0 0
vt1    t1in  0 0
vt0    t0in  0 0
venin  enin  0 {vdd}

xbu   upin  0 0 vdd vdd up    sky130_fd_sc_hd__buf_2
xbub  upbin 0 0 vdd vdd upb   sky130_fd_sc_hd__buf_2
xbd   dnin  0 0 vdd vdd dn    sky130_fd_sc_hd__buf_2
xbdb  dnbin 0 0 vdd vdd dnb   sky130_fd_sc_hd__buf_2
xbt5  t5in  0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1
xbt4  t4in  0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbt3  t3in  0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbt2  t2in  0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbt1  t1in  0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbt0  t0in  0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xben  enin  0 0 vdd vdd en    sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* Pump into a held output
* ---------------------------------------------------------------------------
x1    up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 en ibias vcp vdda 0 chargepump
vcp   vcp   0 0.85

.control
set wr_vecnames
set wr_singlescale

op
let supply = v(vdd)
set high = $&supply

* Trim search at 0.85 V, most significant bit first
set code = 0
foreach bit 5 4 3 2 1 0
  alter vt$bit dc = $high

  alter vupin dc = $high
  alter vupbin dc = 0
  alter vdnin dc = 0
  alter vdnbin dc = $high
  op
  let source = abs(i(vcp))
  set upplot = $curplot

  alter vupin dc = 0
  alter vupbin dc = $high
  alter vdnin dc = $high
  alter vdnbin dc = 0
  op
  let excess = abs(i(vcp)) - {$upplot}.source

  if excess > 0
    alter vt$bit dc = 0
  else
    let weight = $code + 2^$bit
    set code = $&weight
  end
end

* Trimmed currents at 0.85 V
alter vupin dc = $high
alter vupbin dc = 0
alter vdnin dc = 0
alter vdnbin dc = $high
op
let source = abs(i(vcp))
set upplot = $curplot

alter vupin dc = 0
alter vupbin dc = $high
alter vdnin dc = $high
alter vdnbin dc = 0
op
let sink = abs(i(vcp))
let source = {$upplot}.source
let trim_code = $code
let icp_ua = 1e6 * source
let mismatch_mid_pct = 100 * abs(source - sink) / ((source + sink) / 2)
print trim_code icp_ua mismatch_mid_pct

* Sweeps from 0.35 V towards vdd - 0.35 V in 50 mV steps, UP alone then DN alone
let top = v(vdd) - 0.35
set top = $&top
alter vupin dc = $high
alter vupbin dc = 0
alter vdnin dc = 0
alter vdnbin dc = $high
dc vcp 0.35 $top 0.05
let iup = abs(i(vcp))
set upplot = $curplot

alter vupin dc = 0
alter vupbin dc = $high
alter vdnin dc = $high
alter vdnbin dc = 0
dc vcp 0.35 $top 0.05
let idn = abs(i(vcp))
let iup = {$upplot}.iup
let vcp = v(vcp)
setscale vcp
wrdata pump_currents.dat iup idn

* Flatness against the currents at 0.85 V, the 11th point
let up_flat = vecmax(abs(iup / iup[10] - 1))
let dn_flat = vecmax(abs(idn / idn[10] - 1))
let icp_flat_pct = 100 * (up_flat + dn_flat + abs(up_flat - dn_flat)) / 2
print icp_flat_pct

* Trim range, DN alone at 0.85 V, codes 32, 0 and 63
alter vcp dc = 0.85
alter vt5 dc = $high
foreach bit 4 3 2 1 0
  alter vt$bit dc = 0
end
op
let sink = abs(i(vcp))
set midplot = $curplot
alter vt5 dc = 0
op
let sink = abs(i(vcp))
set lowplot = $curplot
foreach bit 5 4 3 2 1 0
  alter vt$bit dc = $high
end
op
let sink_mid = {$midplot}.sink
let sink_low = {$lowplot}.sink
let sink_high = abs(i(vcp))
let trim_low_pct = 100 * (sink_low / sink_mid - 1)
let trim_high_pct = 100 * (sink_high / sink_mid - 1)
let trim_step_pct = 100 * (sink_high - sink_low) / 63 / sink_mid
print trim_low_pct trim_high_pct trim_step_pct

* Idle power, then leakage with en low
alter vdnin dc = 0
alter vdnbin dc = $high
op
let power_uw = -1e6 * i(vdda) * v(vdda)
print power_uw
alter venin dc = 0
dc vcp 0.4 1.3 0.45
let leak_off_na = 1e9 * vecmax(abs(i(vcp)))
print leak_off_na
.endc
