dhow-synth ring impulse sensitivity from charge kicks
* ---------------------------------------------------------------------------
* ring_isf.sp : small charge kicks on one ring node in one transient
* ---------------------------------------------------------------------------

* model/jitter_budget.py puts the models, the cells, vco_probe (the ring with
* its inner nets as ports) and the kick source ahead of this text, and sets
* the parameters and the run length for the lock point of the corner.
.param vdd=1.8
.param vctrl=0.85
.param band=22

vdd   vdd   0 {vdd}
ven   en    0 {vdd}

* ---------------------------------------------------------------------------
* Bias block and its other consumers
* ---------------------------------------------------------------------------
xbias en ibias_cp ibias_vco ibias_cmp vref vdd 0 bias
xdcp  ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 w=2   l=1.5 nf=1
xdcmp ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1
cref  vref 0 10f
cwib  ibias_vco 0 10f

* ---------------------------------------------------------------------------
* Band code and control voltage
* ---------------------------------------------------------------------------
vb5   band5 0 {vdd * (floor(band / 32) - 2 * floor(band / 64))}
vb4   band4 0 {vdd * (floor(band / 16) - 2 * floor(band / 32))}
vb3   band3 0 {vdd * (floor(band / 8)  - 2 * floor(band / 16))}
vb2   band2 0 {vdd * (floor(band / 4)  - 2 * floor(band / 8))}
vb1   band1 0 {vdd * (floor(band / 2)  - 2 * floor(band / 4))}
vb0   band0 0 {vdd * (band             - 2 * floor(band / 2))}

vc    vcset 0 {vctrl}
rf3   vcset vtune 5k
cf3   vtune 0 2p

* ---------------------------------------------------------------------------
* Oscillator and its loads
* ---------------------------------------------------------------------------
xvco  vtune en ibias_vco band5 band4 band3 band2 band1 band0 out vdd 0
+     ring1p ring1n ring2p ring2n ring3p ring3n vbp vbn vco_probe

* first divider cell and output buffer, about 40 fF in all
cwout out 0 40f

.option method=trap
.save v(ring1p) v(ring1n) v(ring2p) v(ring2n) v(vbp) v(vbn)
+     v(xvco.xstage1.tn) v(xvco.xstage1.tp)
.control
set num_threads=1
set filetype=binary
tran 7p 300n 0 7p
write ring_isf.raw
.endc
.end
