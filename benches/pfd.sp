pfd testbench
* ---------------------------------------------------------------------------
* pfd.sp : reset delay, skew, gain, standby and power of the PFD
* ---------------------------------------------------------------------------

.param vdd=1.8
.param tref=20n
.param tedge=100p

vdd  vdd  0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vdd4 vdd4 0 {vdd}

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Every input has its own kit buffer, except on the fourth detector, whose
* ref and fb share one so that its width difference is its own.
vr1  sr1  0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
vf1  sf1  0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
vr2  sr2  0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
vf2  sf2  0 pulse(0 {vdd} 3n {tedge} {tedge} {tref/2-tedge} {tref})
vr3  sr3  0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
vf3  sf3  0 pulse(0 {vdd} 7n {tedge} {tedge} {tref/2-tedge} {tref})
vs4  ss4  0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})

* power-on reset for the first two, standby window for the third
vrs1 rst1 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vrs3 rst3 0 pwl(0 0 24n 0 24.1n {vdd} 84n {vdd} 84.1n 0)

xbr1 sr1 0 0 vdd vdd br1  sky130_fd_sc_hd__buf_2
vm1  br1  ref1 0
xbf1 sf1 0 0 vdd vdd fb1  sky130_fd_sc_hd__buf_2
xbr2 sr2 0 0 vdd vdd ref2 sky130_fd_sc_hd__buf_2
xbf2 sf2 0 0 vdd vdd fb2  sky130_fd_sc_hd__buf_2
xbr3 sr3 0 0 vdd vdd ref3 sky130_fd_sc_hd__buf_2
xbf3 sf3 0 0 vdd vdd fb3  sky130_fd_sc_hd__buf_2
xbs4 ss4 0 0 vdd vdd in4  sky130_fd_sc_hd__buf_4

* ---------------------------------------------------------------------------
* Detectors: aligned, fb 1 ns late, standby, aligned on one driver
* ---------------------------------------------------------------------------
x1 ref1 fb1 rst1 up1 upb1 dn1 dnb1 vdd1 0 pfd
x2 ref2 fb2 rst1 up2 upb2 dn2 dnb2 vdd2 0 pfd
x3 ref3 fb3 rst3 up3 upb3 dn3 dnb3 vdd3 0 pfd
x4 in4  in4 rst1 up4 upb4 dn4 dnb4 vdd4 0 pfd

* 10 fF of route and 5 fF of pump switch gate on every output
cu1  up1  0 15f
cub1 upb1 0 15f
cd1  dn1  0 15f
cdb1 dnb1 0 15f
cu2  up2  0 15f
cub2 upb2 0 15f
cd2  dn2  0 15f
cdb2 dnb2 0 15f
cu3  up3  0 15f
cub3 upb3 0 15f
cd3  dn3  0 15f
cdb3 dnb3 0 15f
cu4  up4  0 15f
cub4 upb4 0 15f
cd4  dn4  0 15f
cdb4 dnb4 0 15f

.control
set num_threads=1
tran 1p 110n 0 4p

let vh = v(vdd)[0] / 2

* aligned inputs
meas tran tur  when v(up1)=$&vh rise=1 td=41n
meas tran tuf  when v(up1)=$&vh fall=1 td=41n
meas tran tdr  when v(dn1)=$&vh rise=1 td=41n
meas tran tdf  when v(dn1)=$&vh fall=1 td=41n
meas tran tubf when v(upb1)=$&vh fall=1 td=41n
meas tran tubr when v(upb1)=$&vh rise=1 td=41n
meas tran tdbf when v(dnb1)=$&vh fall=1 td=41n
meas tran tdbr when v(dnb1)=$&vh rise=1 td=41n

* let has no two-argument max, so (a + b + |a - b|) / 2 stands in for it
let width_up = tuf - tur
let width_dn = tdf - tdr
let reset_delay_ps = 1e12 * (width_up + width_dn + abs(width_up - width_dn)) / 2
let min_pulse_ps   = 1e12 * (width_up + width_dn - abs(width_up - width_dn)) / 2
let skew_ps        = 1e12 * (tur - tdr)
let width_diff_ps  = 1e12 * (width_up - width_dn)
print reset_delay_ps min_pulse_ps skew_ps width_diff_ps

* complementary outputs, worst offset of the four crossings
let rise_skew  = (abs(tubf - tur) + abs(tdbf - tdr) + abs(abs(tubf - tur) - abs(tdbf - tdr))) / 2
let fall_skew  = (abs(tubr - tuf) + abs(tdbr - tdf) + abs(abs(tubr - tuf) - abs(tdbr - tdf))) / 2
let complement_skew_ps = 1e12 * (rise_skew + fall_skew + abs(rise_skew - fall_skew)) / 2
print complement_skew_ps

* aligned inputs on one driver
meas tran tor when v(up4)=$&vh rise=1 td=41n
meas tran tof when v(up4)=$&vh fall=1 td=41n
meas tran tfr when v(dn4)=$&vh rise=1 td=41n
meas tran tff when v(dn4)=$&vh fall=1 td=41n
let own_width_diff_ps = 1e12 * ((tof - tor) - (tff - tfr))
print own_width_diff_ps

* fb 1 ns late
meas tran tgur when v(up2)=$&vh rise=1 td=41n
meas tran tguf when v(up2)=$&vh fall=1 td=41n
meas tran tgdr when v(dn2)=$&vh rise=1 td=41n
meas tran tgdf when v(dn2)=$&vh fall=1 td=41n
let up_minus_dn_ps = 1e12 * ((tguf - tgur) - (tgdf - tgdr))
print up_minus_dn_ps

* standby
meas tran vupc max v(up3) from=25n to=84n
meas tran vdnc max v(dn3) from=25n to=84n
let rst_leak_v = (vupc + vdnc + abs(vupc - vdnc)) / 2
print rst_leak_v

* load on ref, charge drawn on one rising edge
meas tran qref integ i(vm1) from=41.5n to=43n
let ref_cap_ff = 1e15 * qref / v(vdd)[0]
print ref_cap_ff

* power in lock
meas tran ipfd avg i(vdd1) from=20n to=100n
let power_uw = -1e6 * ipfd * v(vdd)[0]
print power_uw
.endc

.end
