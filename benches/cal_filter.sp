cal_filter path asymmetry with one pulse on UP and DN
* ---------------------------------------------------------------------------
* cal_filter.sp : pulse-width asymmetry of the averaging paths
* ---------------------------------------------------------------------------

.param vdd=1.8
.param tref=20n  ton=0.4n  tedge=60p
.param tfall={1n+ton}
.param tchop0=200n  tchop1=400n  tend=600n
.csparam tref={tref} tchop0={tchop0} tchop1={tchop1} tend={tend} vsupply={vdd}

* The average is read as the mean of each driver output, which settles on
* the first pulse, so no RC settling is simulated. 5 ps steps keep the
* edges exact.
.option method=trap reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdd     vdd   0 {vdd}
vfilt   vddf  0 {vdd}
vlogic  vddl  0 {vdd}

* ---------------------------------------------------------------------------
* One pulse on both inputs
* ---------------------------------------------------------------------------
* up and dn share one buffer, so every difference the paths read is the
* filter's own and none comes from the drive.
vups    ups   0 pulse(0 {vdd} {tfall-ton-tedge/2} {tedge} {tedge} {ton-tedge} {tref})
xbup    ups   0 0 vddl vddl up  sky130_fd_sc_hd__buf_4
cup     up    0 40f

* ---------------------------------------------------------------------------
* States: zero high, then chop low, then chop high
* ---------------------------------------------------------------------------
vzeros  zeros 0 pwl(0 {vdd} {tchop0+0.3n} {vdd} {tchop0+0.3n+tedge} 0)
vchops  chops 0 pwl(0 0 {tchop1+0.3n} 0 {tchop1+0.3n+tedge} {vdd})
xbzero  zeros 0 0 vddl vddl zero sky130_fd_sc_hd__buf_2
xbchop  chops 0 0 vddl vddl chop sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Filter, loaded by the comparator inputs
* ---------------------------------------------------------------------------
xfilt   up up chop zero avg_a avg_b vddf 0 cal_filter
cina    avg_a 0 0.4p
cinb    avg_b 0 0.4p

.ic v(avg_a)={vdd-vdd*ton/tref} v(avg_b)={vdd-vdd*ton/tref}

.control
tran 1n $&tend 0 5p

* mean of each driver output over the last 8 periods of each state
let w = 8*tref
let z0 = tchop0 - w
let c0 = tchop1 - w
let c1 = tend - w
meas tran za avg v(xfilt.xa) from=$&z0 to=$&tchop0
meas tran zb avg v(xfilt.xb) from=$&z0 to=$&tchop0
meas tran pa avg v(xfilt.xa) from=$&c0 to=$&tchop1
meas tran pb avg v(xfilt.xb) from=$&c0 to=$&tchop1
meas tran qa avg v(xfilt.xa) from=$&c1 to=$&tend
meas tran qb avg v(xfilt.xb) from=$&c1 to=$&tend

* Each path averages vdd*(1 - t/tref), which turns volts into on-time. A
* positive path offset means path b reads a longer pulse than path a.
let scale = 1e12*tref/vsupply
let path_offset_ps = scale*(za - zb)
let error_chop0_ps = scale*((pa - pb) - (za - zb))
let error_chop1_ps = scale*((qa - qb) - (za - zb))
let residual_ps = (error_chop1_ps - error_chop0_ps)/2
print path_offset_ps error_chop0_ps error_chop1_ps residual_ps
.endc
.end
