* ---------------------------------------------------------------------------
* vco.spice : behavioural three-stage ring for loop debugging
* ---------------------------------------------------------------------------

.subckt vco vctrl en ibias band5 band4 band3 band2 band1 band0 out vdd vss
xvi  vctrl en ibias vbp vbn vdd vss                                          vco_vi
xs1  p3 n3 p1 n1 band5 band4 band3 band2 band1 band0 vbp vbn vdd vss         vco_stage
xs2  p1 n1 p2 n2 band5 band4 band3 band2 band1 band0 vbp vbn vdd vss         vco_stage
xs3  p2 n2 p3 n3 band5 band4 band3 band2 band1 band0 vbp vbn vdd vss         vco_stage
xbuf p3 n3 out vdd vss                                                       vco_buffer
ikick vss p1 pulse(0 100u 0 10p 10p 100p 1)
.ends vco
