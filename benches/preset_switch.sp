preset_switch testbench
* ---------------------------------------------------------------------------
* preset_switch.sp : on resistance, settling and leakage of the preset
* ---------------------------------------------------------------------------

.param vdd=1.8

vdd  vdd  0 {vdd}
ven  en   0 {vdd}
venb enb  0 0

* ---------------------------------------------------------------------------
* On resistance
* ---------------------------------------------------------------------------
vrefa refa   0 0.85
vseta ctrla  0 0.40
xon   en refa ctrla vdd 0 preset_switch

* ---------------------------------------------------------------------------
* Settling onto C1 from the bias source impedance
* ---------------------------------------------------------------------------
vrefb srcb   0 0.85
rsrc  srcb   refb 5k
xset  en refb ctrlb vdd 0 preset_switch
c1    ctrlb  0 160p ic=0.4

* ---------------------------------------------------------------------------
* Leakage in lock
* ---------------------------------------------------------------------------
vrefc refc   0 0.85
vsetc ctrlc  0 0.40
xoff  enb refc ctrlc vdd 0 preset_switch

.control
set num_threads=1

* sweep steps over 0.85 V, where the chord resistance is undefined
dc vseta 0.40 1.30 0.02
let ron = abs((v(ctrla) - 0.85) / i(vseta))
let ron_ohm = vecmax(ron)
print ron_ohm

dc vsetc 0.40 1.30 0.01
let leak = abs(i(vsetc)) * 1e9
let leak_na = vecmax(leak)
print leak_na

tran 10n 20u uic
meas tran settle_s when v(ctrlb)=0.845 rise=1
let settle_us = settle_s * 1e6
print settle_us
.endc

.end
