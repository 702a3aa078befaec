dhow-synth ring device noise at the cycle's bias points
* ---------------------------------------------------------------------------
* ring_noise.sp : stage noise into its outputs, and ring current noise
* ---------------------------------------------------------------------------

* model/jitter_budget.py puts the models, the cells, vco_stage_probe (a delay
* cell with its tail nodes as ports) and ring_tail (the tail devices alone)
* ahead of this text, and the .control block that steps the held voltages
* through the cycle after it.
.param vdd=1.8
.param vctrl=0.85
.param band=22
.param tail_p=1.4
.param tail_n=0.3

* KLU breaks .noise, so use Sparse 1.3.
.option sparse

vdd   vdd   0 {vdd}
ven   en    0 {vdd}

vb5   band5 0 {vdd * (floor(band / 32) - 2 * floor(band / 64))}
vb4   band4 0 {vdd * (floor(band / 16) - 2 * floor(band / 32))}
vb3   band3 0 {vdd * (floor(band / 8)  - 2 * floor(band / 16))}
vb2   band2 0 {vdd * (floor(band / 4)  - 2 * floor(band / 8))}
vb1   band1 0 {vdd * (floor(band / 2)  - 2 * floor(band / 4))}
vb0   band0 0 {vdd * (band             - 2 * floor(band / 2))}

* .noise needs an AC input source. This one drives nothing.
vin   nin   0 dc 0 ac 1
rin   nin   0 1k

* ---------------------------------------------------------------------------
* Delay cell held at one point of the cycle
* ---------------------------------------------------------------------------
* Every terminal is held by a noiseless source, so the cell's own device
* noise flows into the sources on outp and outn, weighted by the impulse
* sensitivity of each node at that point (ewp, ewn).
xcell inp inn outp outn band5 band4 band3 band2 band1 band0 cbp cbn vdd 0 ctp ctn vco_stage_probe
vinp  inp   0 0.9
vinn  inn   0 0.9
voutp outp  0 0.9
voutn outn  0 0.9
vctp  ctp   0 {tail_p}
vctn  ctn   0 {tail_n}
vcbp  cbp   0 1.0
vcbn  cbn   0 0.5

hop   iop   0 voutp 1
hon   ion   0 voutn 1
ewp   wp    0 iop 0 0
ewn   wrate wp  ion 0 0

* ---------------------------------------------------------------------------
* Ring current: bias block, transconductor and the three stages' tails
* ---------------------------------------------------------------------------
xbias en ibias_cp ibias_vco ibias_cmp vref vdd 0 bias
xdcp  ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 w=2   l=1.5 nf=1
xdcmp ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1
cref  vref 0 10f
vib   ibias_vco ibvi 0

vctl  vctl  0 {vctrl}
xvi   vctl en ibvi vbp vbn vdd 0 vco_vi
xt1   tp tn vbp vbn vdd 0 ring_tail
xt2   tp tn vbp vbn vdd 0 ring_tail
xt3   tp tn vbp vbn vdd 0 ring_tail
vtp   tp    0 {tail_p}
vtn   tn    0 {tail_n}

* relative current noise, half from each side of the ring
htp   itp   0 vtp 1
htn   itn   0 vtn 1
erp   rp    0 itp 0 1
ern   rel   rp  itn 0 -1

* ---------------------------------------------------------------------------
* The same with a noiseless bias current
* ---------------------------------------------------------------------------
iibq  vdd   ibq dc 50u
xviq  vctl en ibq vbpq vbnq vdd 0 vco_vi
xt1q  tpq tnq vbpq vbnq vdd 0 ring_tail
xt2q  tpq tnq vbpq vbnq vdd 0 ring_tail
xt3q  tpq tnq vbpq vbnq vdd 0 ring_tail
vtpq  tpq   0 {tail_p}
vtnq  tnq   0 {tail_n}

htpq  itpq  0 vtpq 1
htnq  itnq  0 vtnq 1
erpq  rpq   0 itpq 0 1
ernq  relq  rpq itnq 0 -1

.end
