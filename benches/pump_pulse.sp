dhow-synth charge pump pulses into the loop filter
* ---------------------------------------------------------------------------
* pump_pulse.sp : net charge and ripple of PFD-driven pump pulses
* ---------------------------------------------------------------------------

.param vdd=1.8
.param tref=20n
.param tedge=100p
.param tlate=500p

vdd   vdd   0 {vdd}
vrst  rst   0 0
vcode trimh 0 {vdd}
voff  triml 0 0

* ---------------------------------------------------------------------------
* Reference and feedback, aligned (a) and with feedback late (b)
* ---------------------------------------------------------------------------
vra   sra   0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
vfa   sfa   0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
vrb   srb   0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
vfb   sfb   0 pulse(0 {vdd} {2n+tlate} {tedge} {tedge} {tref/2-tedge} {tref})

xbra  sra 0 0 vdd vdd refa sky130_fd_sc_hd__buf_2
xbfa  sfa 0 0 vdd vdd fba  sky130_fd_sc_hd__buf_2
xbrb  srb 0 0 vdd vdd refb sky130_fd_sc_hd__buf_2
xbfb  sfb 0 0 vdd vdd fbb  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Detector, pump and filter, twice
* ---------------------------------------------------------------------------
xpa   refa fba rst upa upba dna dnba vdd 0 pfd
xpb   refb fbb rst upb upbb dnb dnbb vdd 0 pfd

xba   vdd ibiasa iva ica vrefa vdd 0 bias
xbb   vdd ibiasb ivb icb vrefb vdd 0 bias
xdva  iva iva 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
xdca  ica ica 0 0 sky130_fd_pr__nfet_01v8 w=4  l=1 nf=1
xdvb  ivb ivb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
xdcb  icb icb 0 0 sky130_fd_pr__nfet_01v8 w=4  l=1 nf=1

* Code 32 on both pumps
xcpa  upa upba dna dnba trimh triml triml triml triml triml vdd ibiasa pumpa vdd 0 chargepump
xcpb  upb upbb dnb dnbb trimh triml triml triml triml triml vdd ibiasb pumpb vdd 0 chargepump

* The zero-volt sources measure the pump current into each filter
vqa   pumpa vcpa 0
vqb   pumpb vcpb 0
xlfa  vcpa vctrla 0 loopfilter
xlfb  vcpb vctrlb 0 loopfilter
xsa   0 vrefa vctrla vdd 0 preset_switch
xsb   0 vrefb vctrlb vdd 0 preset_switch

* Route between blocks
cwua  upa   0 10f
cwuba upba  0 10f
cwda  dna   0 10f
cwdba dnba  0 10f
cwub  upb   0 10f
cwubb upbb  0 10f
cwdb  dnb   0 10f
cwdbb dnbb  0 10f
cwpa  pumpa 0 10f
cwpb  pumpb 0 10f
cwca  vctrla 0 10f
cwcb  vctrlb 0 10f

.ic v(vcpa)=0.85 v(vctrla)=0.85 v(xlfa.zero)=0.85
.ic v(vcpb)=0.85 v(vctrlb)=0.85 v(xlfb.zero)=0.85

.control
* A 2 ps step, since at 5 ps the net charge a cycle was off by up to 0.04 fC
tran 1p 262n 0 2p

* Ten reference cycles after 60 ns of settling
meas tran qa integ i(vqa) from=61n to=261n
meas tran qb integ i(vqb) from=61n to=261n
meas tran upmax max v(vcpa) from=61n to=261n
meas tran upmin min v(vcpa) from=61n to=261n
meas tran ctlmax max v(vctrla) from=222n to=242n
meas tran ctlmin min v(vctrla) from=222n to=242n
let vh = v(vdd)[0] / 2
meas tran upr when v(upa)=$&vh rise=1 td=241n
meas tran upf when v(upa)=$&vh fall=1 td=241n
meas tran dnr when v(dna)=$&vh rise=1 td=241n
meas tran dnf when v(dna)=$&vh fall=1 td=241n

let icp_ua = 1e6 * (qb - qa) / 10 / 500e-12
let charge_aligned_fc = 1e15 * qa / 10
let charge_late_fc = 1e15 * qb / 10
let offset_ps = -1e12 * qa / (qb - qa) * 500e-12
let width_diff_ps = 1e12 * ((upf - upr) - (dnf - dnr))
let charge_pump_fc = 1e15 * (qa / 10 - (qb - qa) / 10 / 500e-12 * (width_diff_ps * 1e-12))
let vcp_ripple_mv = 1e3 * (upmax - upmin)
let vctrl_ripple_uv = 1e6 * (ctlmax - ctlmin)
print icp_ua charge_aligned_fc charge_late_fc offset_ps width_diff_ps charge_pump_fc vcp_ripple_mv vctrl_ripple_uv
.endc
