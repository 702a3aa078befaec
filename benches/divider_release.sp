divider release testbench
* ---------------------------------------------------------------------------
* divider_release.sp : first periods after a release at each phase of in
* ---------------------------------------------------------------------------

.param vdd=1.8
* 1.25 times the top of the range
.param fin=1.0e9
.param tin={1/fin}

* in runs from the start, and the releases are spread over one period of in
.param trelease=10n
.param tstop=56n

.include $ROOT/spice/divider.spice

vdd  vdd  0 {vdd}
vdiv vdiv 0 {vdd}

* ---------------------------------------------------------------------------
* Divider with its own clock buffer, reset buffer and load
* ---------------------------------------------------------------------------

.subckt lane clock ratio4 ratio3 ratio2 ratio1 ratio0 vdd vdiv tr=10n
xck1  clock  0 0 vdd vdd clock_b sky130_fd_sc_hd__inv_2
xck2  clock_b 0 0 vdd vdd in     sky130_fd_sc_hd__inv_4
vrst  rst_a  0 pwl(0 {vdd} {tr} {vdd} {tr+50p} 0)
xrst  rst_a  0 0 vdd vdd rst     sky130_fd_sc_hd__buf_1
xdut  in ratio4 ratio3 ratio2 ratio1 ratio0 rst out vdiv 0 divider
cw_in  in  0 10f
cw_rst rst 0 10f
cpfd   out 0 10f
cw_out out 0 10f
.ends lane

* ---------------------------------------------------------------------------
* Eight releases 1/8 of a period apart, ratios 8 to 20
* ---------------------------------------------------------------------------

vclk clock 0 pulse(0 {vdd} 0 40p 40p {tin/2-40p} {tin})

xl0 clock vdd 0   0   0   0   vdd vdiv lane tr={trelease}
xl1 clock 0   vdd vdd vdd vdd vdd vdiv lane tr={trelease + 1 * tin / 8}
xl2 clock 0   vdd 0   0   vdd vdd vdiv lane tr={trelease + 2 * tin / 8}
xl3 clock vdd 0   vdd 0   0   vdd vdiv lane tr={trelease + 3 * tin / 8}
xl4 clock 0   vdd vdd 0   0   vdd vdiv lane tr={trelease + 4 * tin / 8}
xl5 clock vdd 0   0   0   vdd vdd vdiv lane tr={trelease + 5 * tin / 8}
xl6 clock 0   vdd 0   0   0   vdd vdiv lane tr={trelease + 6 * tin / 8}
xl7 clock vdd 0   0   vdd vdd vdd vdiv lane tr={trelease + 7 * tin / 8}

* Every node is driven while rst is high, so the run starts from zero volts
* without an operating point, which took minutes to converge for eight
* dividers.
.option klu
.tran {tin / 20} {tstop} uic

.control
run
set wr_vecnames
set wr_singlescale
wrdata divider_release.txt v(xl0.in) v(xl0.rst) v(xl0.xdut.clear) v(xl0.out) v(xl1.in) v(xl1.rst) v(xl1.xdut.clear) v(xl1.out) v(xl2.in) v(xl2.rst) v(xl2.xdut.clear) v(xl2.out) v(xl3.in) v(xl3.rst) v(xl3.xdut.clear) v(xl3.out) v(xl4.in) v(xl4.rst) v(xl4.xdut.clear) v(xl4.out) v(xl5.in) v(xl5.rst) v(xl5.xdut.clear) v(xl5.out) v(xl6.in) v(xl6.rst) v(xl6.xdut.clear) v(xl6.out) v(xl7.in) v(xl7.rst) v(xl7.xdut.clear) v(xl7.out)
.endc

.end
