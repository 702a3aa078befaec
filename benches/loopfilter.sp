dhow-synth loop filter elements and transimpedance
* ---------------------------------------------------------------------------
* loopfilter.sp : filter elements at the corner from AC admittances
* ---------------------------------------------------------------------------

.param vdd=1.8
.param vmid=0.85

* ---------------------------------------------------------------------------
* Filter driven at vcp, vctrl held: input admittance and R3 current
* ---------------------------------------------------------------------------
va    vcpa   0 dc {vmid} ac 1
vb    vctrla 0 dc {vmid} ac 0
x1    vcpa vctrla 0 loopfilter

* ---------------------------------------------------------------------------
* Filter driven at vctrl, vcp held: C3 and R3 seen from the output
* ---------------------------------------------------------------------------
vc    vctrlb 0 dc {vmid} ac 1
vd    vcpb   0 dc {vmid} ac 0
x2    vcpb vctrlb 0 loopfilter

* ---------------------------------------------------------------------------
* Filter fed by a current at vcp: transimpedance to vctrl
* ---------------------------------------------------------------------------
* The 1 TOhm resistor only sets the DC level of the otherwise floating vcp.
ic    0 vcpc dc 0 ac 1
rdc   vcpc vmidc 1T
vm    vmidc 0 {vmid}
x3    vcpc vctrlc 0 loopfilter

.control

* Nominal elements
let r1_nom = 8.4e3
let c1_nom = 160e-12
let c2_nom = 4.6e-12
let r3_nom = 5e3
let c3_nom = 2e-12
set r1n = $&r1_nom
set c1n = $&c1_nom
set c2n = $&c2_nom
set r3n = $&r3_nom
set c3n = $&c3_nom

* R3 and C3 at 1 MHz
ac lin 1 1meg 1meg
let w = 2 * pi * real(frequency)
let g3 = abs(real(i(vb)))
let r3 = 1 / g3
let c3 = abs(imag(i(vc))) / w
set r3v = $&r3
set c3v = $&c3

* R1 and C2 at 100 MHz, where C1 is a short
ac lin 1 100meg 100meg
let w = 2 * pi * real(frequency)
let y = -i(va)
let r1 = 1 / (real(y) - 1 / $r3v)
let c2 = imag(y) / w
set r1v = $&r1
set c2v = $&c2

* C1 at 1 kHz, after removing C2 and R3 exactly
ac lin 1 1k 1k
let w = 2 * pi * real(frequency)
let y = -i(va)
let z1 = 1 / (y - j(w * $c2v) - 1 / $r3v)
let c1 = -1 / (w * imag(z1))
set c1v = $&c1

* Transimpedance at crossover against the nominal elements
ac lin 1 480k 480k
let w = 2 * pi * real(frequency)
let zt = v(vctrlc)
let ys = j(w * $c2n) + 1 / ($r1n + 1 / j(w * $c1n)) + 1 / ($r3n + 1 / j(w * $c3n))
let zideal = (1 / ys) / (1 + j(w * $r3n * $c3n))

let r1_kohm = $r1v / 1e3
let c1_pf = $c1v / 1e-12
let c2_pf = $c2v / 1e-12
let r3_kohm = $r3v / 1e3
let c3_pf = $c3v / 1e-12
let zt_kohm = mag(zt) / 1e3
let zt_ideal_kohm = mag(zideal) / 1e3
let zt_error_pct = 100 * (mag(zt) / mag(zideal) - 1)
let zt_phase_deg = ph(zt) * 180 / pi
let zt_phase_ideal_deg = ph(zideal) * 180 / pi
print r1_kohm c1_pf c2_pf r3_kohm c3_pf
print zt_kohm zt_ideal_kohm zt_error_pct zt_phase_deg zt_phase_ideal_deg
.endc
