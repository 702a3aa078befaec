dhow-synth charge pump enable settling
* ---------------------------------------------------------------------------
* pump_enable.sp : UP current settling after en, with and without bias
* ---------------------------------------------------------------------------

.param vdd=1.8
.param ton=200n

vdd   vdd   0 {vdd}
von   onin  0 pwl(0 0 {ton} 0 {ton+100p} {vdd})
vhi   hi    0 {vdd}
vlo   lo    0 0

xbon  onin 0 0 vdd vdd on sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* (a) bias running, pump enabled at ton
* (b) bias and pump enabled together at ton, as on standby exit
* (c) as (b) with UP and DN off, the charge that reaches vcp
* ---------------------------------------------------------------------------
xba   hi ibiasa iva ica vrefa vdd 0 bias
xbb   on ibiasb ivb icb vrefb vdd 0 bias
xdva  iva iva 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
xdca  ica ica 0 0 sky130_fd_pr__nfet_01v8 w=4  l=1 nf=1
xdvb  ivb ivb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
xdcb  icb icb 0 0 sky130_fd_pr__nfet_01v8 w=4  l=1 nf=1
xbc   on ibiasc ivc icc vrefc vdd 0 bias
xdvc  ivc ivc 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
xdcc  icc icc 0 0 sky130_fd_pr__nfet_01v8 w=4  l=1 nf=1
crfa  vrefa 0 160p
crfb  vrefb 0 160p
crfc  vrefc 0 160p

* UP held on, code 32
xcpa  hi lo lo hi hi lo lo lo lo lo on ibiasa vcpa vdd 0 chargepump
xcpb  hi lo lo hi hi lo lo lo lo lo on ibiasb vcpb vdd 0 chargepump
vcpa  vcpa 0 0.85
vcpb  vcpb 0 0.85

* UP and DN off
xcpc  lo hi lo hi hi lo lo lo lo lo on ibiasc vcpc vdd 0 chargepump
vcpc  vcpc 0 0.85

.control
tran 1n 4u

* Last time outside 1 % of the final current, counted from ton
let ia = i(vcpa)
let ib = i(vcpb)
let fa = ia[length(ia) - 1]
let fb = ib[length(ib) - 1]
let outa = abs(ia / fa - 1) > 0.01
let outb = abs(ib / fb - 1) > 0.01
let settle_pump_us = 1e6 * (vecmax(outa * time) - 200e-9)
let settle_exit_us = 1e6 * (vecmax(outb * time) - 200e-9)
let icp_final_ua = 1e6 * fa
print settle_pump_us settle_exit_us icp_final_ua

* Charge into vcp with the outputs off, and its largest excursion
meas tran qexit integ i(vcpc) from=200n to=4u
meas tran qpeak max i(vcpc) from=200n to=4u
meas tran qdip min i(vcpc) from=200n to=4u
let exit_charge_fc = 1e15 * qexit
let exit_peak_ua = 1e6 * (abs(qpeak) + abs(qdip) + abs(abs(qpeak) - abs(qdip))) / 2
print exit_charge_fc exit_peak_ua
.endc
