dhow-synth charge pump output noise, switches on and off
* ---------------------------------------------------------------------------
* pump_noise.sp : current noise into a held vcp in both switch states
* ---------------------------------------------------------------------------

* model/jitter_budget.py puts the models and the cells ahead of this text, sets
* the lock point and the calibrated code, and adds the .control block.
.param vdd=1.8
.param vcp=0.85
.param trim=32

* KLU breaks .noise, so use Sparse 1.3.
.option sparse

vdd   vdd   0 {vdd}
ven   en    0 {vdd}

vt5   trim5 0 {vdd * (floor(trim / 32) - 2 * floor(trim / 64))}
vt4   trim4 0 {vdd * (floor(trim / 16) - 2 * floor(trim / 32))}
vt3   trim3 0 {vdd * (floor(trim / 8)  - 2 * floor(trim / 16))}
vt2   trim2 0 {vdd * (floor(trim / 4)  - 2 * floor(trim / 8))}
vt1   trim1 0 {vdd * (floor(trim / 2)  - 2 * floor(trim / 4))}
vt0   trim0 0 {vdd * (trim             - 2 * floor(trim / 2))}

* both switches on, as while UP and DN overlap
vup   up    0 {vdd}
vupb  upb   0 0
vdn   dn    0 {vdd}
vdnb  dnb   0 0

* .noise needs an AC input source. This one drives nothing.
vin   nin   0 dc 0 ac 1
rin   nin   0 1k

* ---------------------------------------------------------------------------
* Bias block, pump and the held output
* ---------------------------------------------------------------------------
xbias en ibias_cp ibias_vco ibias_cmp vref vdd 0 bias
xdvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=6   l=1.5 nf=2
xdcmp ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1
cref  vref 0 10f

xpump up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 en ibias_cp vcp vdd 0 chargepump
vout  vcp   0 {vcp}
hout  iout  0 vout 1

.end
