cal front end decisions on the UP and DN on-time difference
* ---------------------------------------------------------------------------
* cal.sp : calibration filter and comparator on UP and DN pulses
* ---------------------------------------------------------------------------

.param vdd=1.8
.param tref=20n  ton=0.4n  tedge=60p  delta=5p  chop_on=0
.param tfall={1n+ton}
.param taz=0.2u  tzero={taz+tref}  tsettle=2.5u  tstep=80n  ndec=16
.param tdec={tzero+tsettle}
.param tend={tdec+ndec*tstep+tstep}
.param vpreset={vdd-vdd*ton/tref}
.csparam tref={tref} tzero={tzero} tdec={tdec} tstep={tstep} ndec={ndec}
.csparam tend={tend} vsupply={vdd}

* The RC averages integrate 0.4 ns pulses, and with the default tolerance the
* coarse steps at their edges lose half of a 5 ps difference. reltol 1e-4
* brings the difference within 4 % of a run at 5 ps steps.
.option method=trap reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vdd     vdd   0 {vdd}
vfilt   vddf  0 {vdd}
vcmp    vddc  0 {vdd}
vlogic  vddl  0 {vdd}

* 10 uA as 1.2 V across res_high_po, as the bias block makes it
vbg     bg    0     1.2
xrbias  bg    rb    0 sky130_fd_pr__res_high_po_0p35 L=119.6 mult=1 m=1
vsense  rb    0     0
fbias   vddc  ibias vsense 1

* ---------------------------------------------------------------------------
* UP and DN from the PFD
* ---------------------------------------------------------------------------
* Both pulses end on the common reset, so the wider one starts earlier.
vups    ups   0 pulse(0 {vdd} {tfall-ton-tedge/2} {tedge} {tedge} {ton-tedge} {tref})
vdns    dns   0 pulse(0 {vdd} {tfall-ton-delta-tedge/2} {tedge} {tedge} {ton+delta-tedge} {tref})
* buf_4 stands in for the PFD's output inverter (PMOS 6, NMOS 3). A buf_2
* can't lift 0.4 ns into 40 fF to the rail at the slow corner.
xbup    ups   0 0 vddl vddl up  sky130_fd_sc_hd__buf_4
xbdn    dns   0 0 vddl vddl dn  sky130_fd_sc_hd__buf_4
* pump switch gates and route
cup     up    0 20f
cdn     dn    0 20f

* ---------------------------------------------------------------------------
* Calibration logic drive
* ---------------------------------------------------------------------------
* az falls just after a reference edge, as a flip-flop would make it, and the
* strobe rises 0.3 ns after the edge on every fourth cycle. zero changes on
* the falling reference edge, because a swap that lands inside a pulse cuts
* it and leaves a step on one average that takes 8 tau to fade.
vchops  chops 0 {chop_on*vdd}
vzeros  zeros 0 pwl(0 {vdd} {tzero+tref/2} {vdd} {tzero+tref/2+tedge} 0)
vazs    azs   0 pwl(0 {vdd} {taz+0.3n} {vdd} {taz+0.3n+tedge} 0)
vclks   clks  0 pulse(0 {vdd} {tzero+0.3n} {tedge} {tedge} {tref-tedge} {tstep})
xbchop  chops 0 0 vddl vddl chop sky130_fd_sc_hd__buf_2
xbzero  zeros 0 0 vddl vddl zero sky130_fd_sc_hd__buf_2
xbaz    azs   0 0 vddl vddl az   sky130_fd_sc_hd__buf_2
xbclk   clks  0 0 vddl vddl clk  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Front end
* ---------------------------------------------------------------------------
xfilt   up dn chop zero avg_a avg_b vddf 0 cal_filter
xcmp    avg_a avg_b az clk out ibias vddc 0 cal_comparator
cwa     avg_a 0 10f
cwb     avg_b 0 10f
cout    out   0 10f

.ic v(avg_a)={vpreset} v(avg_b)={vpreset}

.control

* ---------------------------------------------------------------------------
* Preset and input load
* ---------------------------------------------------------------------------
* The settled average equals the mean of the driver output, so a 100 ns run
* with zero high gives the preset for both capacitors. A second run with zero
* low from the start gives the pulse widths at the inputs in the compare
* state. load_shift_ps is how much UP minus DN changes at the PFD outputs
* when zero rises, which the loop would follow as a phase step.
tran 1n 100n 0 5p
let vhalf = vsupply/2
meas tran preset_v avg v(xfilt.xa) from=20n to=100n
meas tran wup_zero trig v(up) val=$&vhalf rise=4 targ v(up) val=$&vhalf fall=4
meas tran wdn_zero trig v(dn) val=$&vhalf rise=4 targ v(dn) val=$&vhalf fall=4
let shift_zero = wup_zero - wdn_zero
set shift_zero = "$&shift_zero"
set preset = "$&preset_v"
destroy all
alterparam vpreset = $preset
alterparam taz = 0
reset
tran 1n 100n 0 5p
let vhalf = vsupply/2
meas tran wup_comp trig v(up) val=$&vhalf rise=4 targ v(up) val=$&vhalf fall=4
meas tran wdn_comp trig v(dn) val=$&vhalf rise=4 targ v(dn) val=$&vhalf fall=4
let load_shift_ps = 1e12*($shift_zero - (wup_comp - wdn_comp))
print load_shift_ps
destroy all
alterparam taz = 0.2u

* ---------------------------------------------------------------------------
* Settling after zero falls
* ---------------------------------------------------------------------------
* One run over 8 tau with delta +5 ps and chop low. settle_us is the time
* from zero falling until avg_a - avg_b is within 10 % of its final value.
alterparam tsettle = 8u
reset
tran 1n $&tend
meas tran ifilt avg i(vfilt) from=$&tdec to=$&tend
meas tran icmp avg i(vcmp) from=$&tdec to=$&tend
let filter_power_uw = -1e6*vsupply*ifilt
let comparator_power_uw = -1e6*vsupply*icmp
let power_uw = filter_power_uw + comparator_power_uw
print filter_power_uw comparator_power_uw power_uw
linearize v(avg_a) v(avg_b)
let diff = v(avg_a) - v(avg_b)
let first = floor(tdec/1n)
let final = floor(tend/1n) - 1
let signal_uv = 1e6*mean(diff[first,final])
let k = floor(tzero/1n)
let target = 0.9*signal_uv/1e6
while k < final
  if diff[k] >= target
    break
  end
  let k = k + 1
end
let settle_us = 1e6*(k*1n - tzero)
print settle_us signal_uv
destroy all
alterparam tsettle = 2.5u

* ---------------------------------------------------------------------------
* Decisions against delta, both chop states
* ---------------------------------------------------------------------------
* Each run auto-zeroes with zero high, releases zero, waits 2.5 us and takes
* 16 decisions 80 ns apart, counting those with out high (inp > inn). Chop
* low expects 16 ones for a wider DN pulse, chop high expects none. The ladder
* stops at the first step that misses a decision in either sign, and a
* resolution of 10 means that even 5 ps failed.
foreach state 0 1
  alterparam chop_on = $state
  set passed = 1
  set resolution = 10
  foreach step 5 2 1 0.5 0.2 0.1 0.05
    if $passed = 1
      foreach sign 1 -1
        let dval = $sign*$step*1e-12
        alterparam delta = $&dval
        reset
        tran 1n $&tend
        linearize v(out)
        let dout = v(out)
        let n = 0
        let ones = 0
        while n < ndec
          let idx = floor((tdec + n*tstep + 40n)/1n + 0.5)
          if dout[idx] > vsupply/2
            let ones = ones + 1
          end
          let n = n + 1
        end
        let expect = ndec*(1 - $state)
        if $sign < 0
          let expect = ndec - expect
        end
        if ones <> expect
          set passed = 0
        end
        if $sign > 0
          set ones_pos = "$&ones"
        else
          set ones_neg = "$&ones"
        end
        destroy all
      end
      if $step = 5
        set ones_pos_5 = $ones_pos
        set ones_neg_5 = $ones_neg
      end
      if $passed = 1
        set resolution = $step
      end
      echo step $step ps chop_on $state ones $ones_pos $ones_neg
    end
  end
  echo ones_pos_chop$state = $ones_pos_5
  echo ones_neg_chop$state = $ones_neg_5
  echo resolution_ps_chop$state = $resolution
end
.endc
.end
