* ---------------------------------------------------------------------------
* divider.spice : extended-range feedback divider, ratio 8 to 31
* ---------------------------------------------------------------------------

.subckt divider in ratio4 ratio3 ratio2 ratio1 ratio0 rst out vdd vss

* ---------------------------------------------------------------------------
* Reset release
* ---------------------------------------------------------------------------
* rst arrives on a reference edge, with in already running. Three flip-flops
* clocked by in release the cells on the second edge and open the clock gate
* on the third, so the cells leave reset while their clock is stopped and
* never race an edge of in. Assertion stays asynchronous.

xarm    rst     vss vss vdd vdd arm                                 sky130_fd_sc_hd__inv_1
xsync1  in      vdd arm vss vss vdd vdd sync                        sky130_fd_sc_hd__dfrtp_1
xsync2  in      sync arm vss vss vdd vdd rstb                       sky130_fd_sc_hd__dfrtp_1
xsync3  in      rstb arm vss vss vdd vdd enable                     sky130_fd_sc_hd__dfrtp_1
xclear  rstb    vss vss vdd vdd clear                               sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Chain clock gate
* ---------------------------------------------------------------------------
* A latch open while in is low holds enable, so the gated clock only starts
* or stops with a whole high phase. It is built from nand2 cells because the
* loop and model benches take a fixed list of kit cells.

xinb    in      vss vss vdd vdd inb                                 sky130_fd_sc_hd__inv_1
xpass   enable  inb vss vss vdd vdd pass                            sky130_fd_sc_hd__nand2_1
xblock  pass    inb vss vss vdd vdd block                           sky130_fd_sc_hd__nand2_1
xgate   pass    gateb vss vss vdd vdd gate                          sky130_fd_sc_hd__nand2_1
xgateb  block   gate vss vss vdd vdd gateb                          sky130_fd_sc_hd__nand2_1
xgated  in      gate vss vss vdd vdd gatedb                         sky130_fd_sc_hd__nand2_1
xdrive  gatedb  vss vss vdd vdd gated                               sky130_fd_sc_hd__inv_4

* ---------------------------------------------------------------------------
* Load register
* ---------------------------------------------------------------------------
* The register is clocked by the third cell's modout, about four input periods
* before the output edge, and is loaded asynchronously while the divider is held
* so that the first period after reset already has the ratio on the inputs.

xclock  mod2    vss vss vdd vdd load                                sky130_fd_sc_hd__buf_1

xset4   clear   ratio4 vss vss vdd vdd set4                         sky130_fd_sc_hd__nand2_1
xclr4   rstb    ratio4 vss vss vdd vdd clr4                         sky130_fd_sc_hd__or2_1
xreg4   load    ratio4 clr4 set4 vss vss vdd vdd p4 p4b             sky130_fd_sc_hd__dfbbp_1

xset3   clear   ratio3 vss vss vdd vdd set3                         sky130_fd_sc_hd__nand2_1
xclr3   rstb    ratio3 vss vss vdd vdd clr3                         sky130_fd_sc_hd__or2_1
xreg3   load    ratio3 clr3 set3 vss vss vdd vdd p3 p3b             sky130_fd_sc_hd__dfbbp_1

xset2   clear   ratio2 vss vss vdd vdd set2                         sky130_fd_sc_hd__nand2_1
xclr2   rstb    ratio2 vss vss vdd vdd clr2                         sky130_fd_sc_hd__or2_1
xreg2   load    ratio2 clr2 set2 vss vss vdd vdd p2 p2b             sky130_fd_sc_hd__dfbbp_1

xset1   clear   ratio1 vss vss vdd vdd set1                         sky130_fd_sc_hd__nand2_1
xclr1   rstb    ratio1 vss vss vdd vdd clr1                         sky130_fd_sc_hd__or2_1
xreg1   load    ratio1 clr1 set1 vss vss vdd vdd p1 p1b             sky130_fd_sc_hd__dfbbp_1

xset0   clear   ratio0 vss vss vdd vdd set0                         sky130_fd_sc_hd__nand2_1
xclr0   rstb    ratio0 vss vss vdd vdd clr0                         sky130_fd_sc_hd__or2_1
xreg0   load    ratio0 clr0 set0 vss vss vdd vdd p0 p0b             sky130_fd_sc_hd__dfbbp_1

* ---------------------------------------------------------------------------
* Fourth cell hold
* ---------------------------------------------------------------------------
* The fourth cell is held in reset whenever the loaded ratio is under 16. Its
* reset state (out low, modout high) is the state it reaches after its own end
* of cycle, so holding and releasing it leave out and modout unchanged, and its
* modout high in reset stands in for the third cell's tied-high modin.

xhold   p4      rstb vss vss vdd vdd rst3                           sky130_fd_sc_hd__nand2_1

* ---------------------------------------------------------------------------
* Prescaler chain
* ---------------------------------------------------------------------------

xcell0  gated   p0 mod1 clear mod0 q0 vdd vss                       div23
xcell1  q0      p1 mod2 clear mod1 q1 vdd vss                       div23
xcell2  q1      p2 mod3 clear mod2 q2 vdd vss                       div23
xcell3  q2      p3 vdd  rst3  mod3 q3 vdd vss                       div23

* ---------------------------------------------------------------------------
* Retiming
* ---------------------------------------------------------------------------
* Clocked by the gated clock, as the first cell is, so that mod0 keeps its
* setup time at the top frequency.

xretime gated   mod0 rstb vss vss vdd vdd out                       sky130_fd_sc_hd__dfrtp_1

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* 2 fF a net plus 1 fF for each 10 um of route expected in a row of four cells
* with the register beside it.

cw_in     in      vss  4f
cw_inb    inb     vss  2f
cw_gated  gated   vss  6f
cw_gatedb gatedb  vss  2f
cw_rst    rst     vss  2f
cw_arm    arm     vss  3f
cw_sync   sync    vss  2f
cw_enable enable  vss  2f
cw_pass   pass    vss  3f
cw_block  block   vss  2f
cw_gate   gate    vss  3f
cw_gateb  gateb   vss  2f
cw_rstb   rstb    vss  8f
cw_clear  clear   vss  8f
cw_load   load    vss  6f
cw_rst3   rst3    vss  4f
cw_q0     q0      vss  4f
cw_q1     q1      vss  4f
cw_q2     q2      vss  4f
cw_q3     q3      vss  2f
cw_mod0   mod0    vss  3f
cw_mod1   mod1    vss  4f
cw_mod2   mod2    vss  5f
cw_mod3   mod3    vss  4f
cw_r4     ratio4  vss  3f
cw_r3     ratio3  vss  3f
cw_r2     ratio2  vss  3f
cw_r1     ratio1  vss  3f
cw_r0     ratio0  vss  3f
cw_set4   set4    vss  2f
cw_set3   set3    vss  2f
cw_set2   set2    vss  2f
cw_set1   set1    vss  2f
cw_set0   set0    vss  2f
cw_clr4   clr4    vss  2f
cw_clr3   clr3    vss  2f
cw_clr2   clr2    vss  2f
cw_clr1   clr1    vss  2f
cw_clr0   clr0    vss  2f
cw_p4     p4      vss  3f
cw_p3     p3      vss  5f
cw_p2     p2      vss  4f
cw_p1     p1      vss  3f
cw_p0     p0      vss  3f
cw_p4b    p4b     vss  2f
cw_p3b    p3b     vss  2f
cw_p2b    p2b     vss  2f
cw_p1b    p1b     vss  2f
cw_p0b    p0b     vss  2f

.ends divider
