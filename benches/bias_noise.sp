bias noise testbench: output current noise of ibias_vco and ibias_cp
* ---------------------------------------------------------------------------
* bias_noise.sp : relative current noise into diode loads
* ---------------------------------------------------------------------------
.param vdd=1.8

* KLU breaks .noise, so use Sparse 1.3.
.option sparse

* ---------------------------------------------------------------------------
* Supplies and cell under test
* ---------------------------------------------------------------------------
vdd     vdd    0   {vdd}
ven     en     0   {vdd}
x1      en ibias_cp ibias_vco ibias_cmp vref vdd 0 bias
cwcp    ibias_cp  0  10f
cwvco   ibias_vco 0  10f
cwcmp   ibias_cmp 0  10f
cwref   vref      0  10f

* ---------------------------------------------------------------------------
* Consumer loads and noiseless current sense
* ---------------------------------------------------------------------------
vcp     ibias_cp  dcp   0
vvco    ibias_vco dvco  0
vcmp    ibias_cmp dcmp  0
xlcp    dcp  dcp  0 0 sky130_fd_pr__nfet_01v8 l=1.5 w=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xlvco   dvco dvco 0 0 sky130_fd_pr__nfet_01v8 l=1.5 w=6   nf=2 ad=0.87  as=1.74  pd=6.58 ps=13.16
xlcmp   dcmp dcmp 0 0 sky130_fd_pr__nfet_01v8 l=1.5 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
hvco    nvco 0 vvco 1
hcp     ncp  0 vcp  1

* .noise needs an AC input source. This one drives nothing, and only the
* output noise is used.
vin     nin  0 dc 0 ac 1
rin     nin  0 1k

.control
set num_threads=1

op
let vco_dc = i(vvco)
let cp_dc  = i(vcp)
set vco_dc = "$&vco_dc"
set cp_dc  = "$&cp_dc"

* ibias_vco, 10 points a decade from 10 kHz
noise v(nvco) vin dec 10 10k 25meg
setplot previous
let rel = onoise_spectrum / $vco_dc * 1e6
let vco_noise_10k_ppm  = rel[0]
let vco_noise_100k_ppm = rel[10]
let vco_noise_1m_ppm   = rel[20]
print vco_noise_10k_ppm vco_noise_100k_ppm vco_noise_1m_ppm
setplot next
let vco_noise_int_ppm = onoise_total / $vco_dc * 1e6
print vco_noise_int_ppm

* ibias_cp
noise v(ncp) vin dec 10 10k 25meg
setplot previous
let rel = onoise_spectrum / $cp_dc * 1e6
let cp_noise_10k_ppm  = rel[0]
let cp_noise_100k_ppm = rel[10]
let cp_noise_1m_ppm   = rel[20]
print cp_noise_10k_ppm cp_noise_100k_ppm cp_noise_1m_ppm
setplot next
let cp_noise_int_ppm = onoise_total / $cp_dc * 1e6
print cp_noise_int_ppm
.endc
.end
