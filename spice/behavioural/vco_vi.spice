* ---------------------------------------------------------------------------
* vco_vi.spice : behavioural ring bias, current encoded as voltage
* ---------------------------------------------------------------------------

* vbn stands for the stage current (0.5 V at vctrl 0.85 V), with K' of 0.45 per volt.
.subckt vco_vi vctrl en ibias vbp vbn vdd vss
rbias ibias vss 20k
bvbn vbn vss v = (v(en)>{vdd/2}?1:0) * 0.5*(1 + 0.45*(v(vctrl)-0.85))
bvbp vbp vss v = {vdd} - v(vbn)
.ends vco_vi
