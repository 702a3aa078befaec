bias testbench: operating point, line regulation, start-up and standby
* ---------------------------------------------------------------------------
* bias.sp : bias cell figures at one corner
* ---------------------------------------------------------------------------
.param vdd=1.8

* ---------------------------------------------------------------------------
* Supplies and enable
* ---------------------------------------------------------------------------
vdd     vdd    0   {vdd}
ven     enin   0   dc {vdd} pulse(0 {vdd} 1u 200p 200p 1 2)
vsw     swin   0   dc 0     pulse(0 {vdd} 4u 200p 200p 1 2)
xbuf1   enin   0 0 vdd vdd en   sky130_fd_sc_hd__buf_2
xbuf2   swin   0 0 vdd vdd swen sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Cell under test
* ---------------------------------------------------------------------------
x1      en ibias_cp ibias_vco ibias_cmp vref vdd 0 bias
cwcp    ibias_cp  0  10f
cwvco   ibias_vco 0  10f
cwcmp   ibias_cmp 0  10f
cwref   vref      0  10f
iprobe  0 vref   dc 0

* ---------------------------------------------------------------------------
* Consumer loads
* ---------------------------------------------------------------------------
vcp     ibias_cp  dcp   0
vvco    ibias_vco dvco  0
vcmp    ibias_cmp dcmp  0
xlcp    dcp  dcp  0 0 sky130_fd_pr__nfet_01v8 l=1.5 w=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xlcmp   dcmp dcmp 0 0 sky130_fd_pr__nfet_01v8 l=1.5 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* The ring's transconductor is the ibias_vco load, so K' (its current's relative
* gain at 0.85 V) is read with the bias block's own current at this corner.
vddv    vddv   0   {vdd}
vctl    vctrl_vi 0 0.85
x3      vctrl_vi en dvco vbp vbn vddv 0 vco_vi
cwvbp   vbp 0 10f
cwvbn   vbn 0 10f
vtail   vddv tail 0
xtail   tail vbn 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* vref charges the loop filter's C1 through the preset switch
x2      swen vref vctrl vdd 0 preset_switch
cwctl   vctrl 0 10f
cfilt   vctrl 0 160p
.ic v(vctrl)=0

* Copy of the loop filter's R1 (res_high_po_0p35, L 7.47), so Icp*R1 is read at this corner.
xr1     r1a 0 0 sky130_fd_pr__res_high_po_0p35 l=7.47 mult=1
ir1     0 r1a dc 10u

.control
set num_threads=1
option noinit

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
op
* vbg_v is the core current times R2 (9 units), from the 21-unit string at a quarter of it.
let vbg_v        = v(x1.vrt) * 36 / 21
let ibias_cp_ua  = i(vcp) * 1e6
let ibias_vco_ua = i(vvco) * 1e6
let ibias_cmp_ua = i(vcmp) * 1e6
let vref_v       = v(vref)
let power_uw     = (-i(vdd) - i(vcp) - i(vvco) - i(vcmp)) * v(vdd) * 1e6
let icp_r1_v     = i(vcp) * v(r1a) / 10u
print vbg_v ibias_cp_ua ibias_vco_ua ibias_cmp_ua vref_v power_uw icp_r1_v
let cp_final  = i(vcp)
let ref_final = v(vref)
set cp_final  = "$&cp_final"
set ref_final = "$&ref_final"

* ring current against vctrl, 0.8 to 0.9 V
dc vctl 0.8 0.9 0.05
let kprime_current_per_v = (i(vtail)[2] - i(vtail)[0]) / 0.1 / i(vtail)[1]
print kprime_current_per_v

* vref output impedance, 10 uA each way
dc iprobe -10u 10u 10u
let vref_rout_kohm = (v(vref)[2] - v(vref)[0]) / 20u / 1e3
print vref_rout_kohm

* line regulation of ibias_cp over 1.71 to 1.89 V
dc vdd 1.71 1.89 0.09
let line_reg_pct = (i(vcp)[2] - i(vcp)[0]) / i(vcp)[1] * 100
print line_reg_pct

* output compliance, ibias_cp port raised above its diode load
dc vcp 0 0.8 0.005
let cp_rel = i(vcp) / i(vcp)[0]
meas dc cp_compliance_v find v(ibias_cp) when cp_rel=0.99 fall=1

* ---------------------------------------------------------------------------
* Start-up, bypass release and preset charge
* ---------------------------------------------------------------------------
* Gear integration, because trap rings on the ammeter currents by about 1 %.
option method=gear
tran 2n 16u
meas tran t_en    when v(en)=0.5*vdd rise=1
meas tran t_close when v(swen)=0.1*vdd rise=1
let window  = (time ge t_en) and (time lt t_close)
let cp_out  = abs(i(vcp) / $cp_final - 1) gt 0.01
let ref_out = abs(v(vref) / $ref_final - 1) gt 0.01
let startup_us = (vecmax(window * (cp_out or ref_out) * time) - t_en) * 1e6
let late = time ge (t_en + 1u)
let cp_settled_dev_pct = vecmax(late * abs(i(vcp) / $cp_final - 1)) * 100
meas tran t_open when v(x1.byp)=0.5*vdd fall=1
let bypass_open_us = (t_open - t_en) * 1e6
let after   = time ge t_close
let ctl_out = abs(v(vctrl) / $ref_final - 1) gt 0.01
let preset_us = (vecmax(after * ctl_out * time) - t_close) * 1e6
print startup_us cp_settled_dev_pct bypass_open_us preset_us

* ---------------------------------------------------------------------------
* Standby
* ---------------------------------------------------------------------------
alter ven dc = 0
op
let off_current_na = (abs(i(vcp)) + abs(i(vvco)) + abs(i(vcmp))) * 1e9
let standby_power_uw = -i(vdd) * v(vdd) * 1e6
print off_current_na standby_power_uw
.endc
.end
