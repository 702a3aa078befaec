* ---------------------------------------------------------------------------
* pll.spice : synthesizer top level, analog blocks and logic interface
* ---------------------------------------------------------------------------

.subckt pll ref_clk clk_out fdiv up_mon dn_mon cal_out
+ bias_en pump_en vco_en preset_en pfd_rst div_rst out_en
+ band5 band4 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ ratio4 ratio3 ratio2 ratio1 ratio0
+ cal_chop cal_zero cal_az cal_clk
+ vdd vss

* ---------------------------------------------------------------------------
* Logic to analog buffers
* ---------------------------------------------------------------------------

xbref   ref_clk   vss vss vdd vdd ref_in   sky130_fd_sc_hd__buf_8
xbbias  bias_en   vss vss vdd vdd bias_on  sky130_fd_sc_hd__buf_1
xbpump  pump_en   vss vss vdd vdd pump_on  sky130_fd_sc_hd__buf_1
xbvco   vco_en    vss vss vdd vdd vco_on   sky130_fd_sc_hd__buf_1
xbpre   preset_en vss vss vdd vdd pre_on   sky130_fd_sc_hd__buf_1
xbprst  pfd_rst   vss vss vdd vdd pfd_clr  sky130_fd_sc_hd__buf_1
xbdrst  div_rst   vss vss vdd vdd div_clr  sky130_fd_sc_hd__buf_1
xbout   out_en    vss vss vdd vdd out_on   sky130_fd_sc_hd__buf_1

xbb5    band5     vss vss vdd vdd b5       sky130_fd_sc_hd__buf_1
xbb4    band4     vss vss vdd vdd b4       sky130_fd_sc_hd__buf_1
xbb3    band3     vss vss vdd vdd b3       sky130_fd_sc_hd__buf_1
xbb2    band2     vss vss vdd vdd b2       sky130_fd_sc_hd__buf_1
xbb1    band1     vss vss vdd vdd b1       sky130_fd_sc_hd__buf_1
xbb0    band0     vss vss vdd vdd b0       sky130_fd_sc_hd__buf_1

xbt5    trim5     vss vss vdd vdd t5       sky130_fd_sc_hd__buf_1
xbt4    trim4     vss vss vdd vdd t4       sky130_fd_sc_hd__buf_1
xbt3    trim3     vss vss vdd vdd t3       sky130_fd_sc_hd__buf_1
xbt2    trim2     vss vss vdd vdd t2       sky130_fd_sc_hd__buf_1
xbt1    trim1     vss vss vdd vdd t1       sky130_fd_sc_hd__buf_1
xbt0    trim0     vss vss vdd vdd t0       sky130_fd_sc_hd__buf_1

* The ratio changes just after each fdiv edge, so these buffers sit on a timed path.
xbr4    ratio4    vss vss vdd vdd r4       sky130_fd_sc_hd__buf_2
xbr3    ratio3    vss vss vdd vdd r3       sky130_fd_sc_hd__buf_2
xbr2    ratio2    vss vss vdd vdd r2       sky130_fd_sc_hd__buf_2
xbr1    ratio1    vss vss vdd vdd r1       sky130_fd_sc_hd__buf_2
xbr0    ratio0    vss vss vdd vdd r0       sky130_fd_sc_hd__buf_2

xbchop  cal_chop  vss vss vdd vdd chop     sky130_fd_sc_hd__buf_1
xbzero  cal_zero  vss vss vdd vdd zero     sky130_fd_sc_hd__buf_1
xbaz    cal_az    vss vss vdd vdd az       sky130_fd_sc_hd__buf_1
xbclk   cal_clk   vss vss vdd vdd strobe   sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* Analog to logic buffers
* ---------------------------------------------------------------------------

xbfdiv  fb        vss vss vdd vdd fdiv     sky130_fd_sc_hd__buf_2
xbupm   up        vss vss vdd vdd up_mon   sky130_fd_sc_hd__buf_1
xbdnm   dn        vss vss vdd vdd dn_mon   sky130_fd_sc_hd__buf_1
xbcal   decision  vss vss vdd vdd cal_out  sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* Loop
* ---------------------------------------------------------------------------

xbias   bias_on ibias_cp ibias_vco ibias_cmp vref vdd vss                      bias
xpfd    ref_in fb pfd_clr up upb dn dnb vdd vss                                pfd
xpump   up upb dn dnb t5 t4 t3 t2 t1 t0 pump_on ibias_cp vcp vdd vss          chargepump
xfilter vcp vctrl vss                                                          loopfilter
xpreset pre_on vref vctrl vdd vss                                              preset_switch
xvco    vctrl vco_on ibias_vco b5 b4 b3 b2 b1 b0 fvco vdd vss                  vco
xdiv    fvco r4 r3 r2 r1 r0 div_clr fb vdd vss                                 divider
xout    fvco out_on clk_out vdd vss                                            outbuf

* ---------------------------------------------------------------------------
* Calibration front end
* ---------------------------------------------------------------------------

xavg    up dn chop zero avg_a avg_b vdd vss                                    cal_filter
xcmp    avg_a avg_b az strobe decision ibias_cmp vdd vss                       cal_comparator

* ---------------------------------------------------------------------------
* Wire loads between blocks
* ---------------------------------------------------------------------------

cw_ref    ref_in    vss 10f
cw_fb     fb        vss 20f
cw_up     up        vss 15f
cw_upb    upb       vss 10f
cw_dn     dn        vss 15f
cw_dnb    dnb       vss 10f
cw_vcp    vcp       vss 10f
cw_vctrl  vctrl     vss 10f
cw_fvco   fvco      vss 20f
cw_icp    ibias_cp  vss 10f
cw_ivco   ibias_vco vss 10f
cw_icmp   ibias_cmp vss 10f
cw_vref   vref      vss 10f
cw_avga   avg_a     vss 10f
cw_avgb   avg_b     vss 10f
cw_dec    decision  vss 10f
cw_r4     r4        vss 10f
cw_r3     r3        vss 10f
cw_r2     r2        vss 10f
cw_r1     r1        vss 10f
cw_r0     r0        vss 10f

.ends pll
