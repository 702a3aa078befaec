* ---------------------------------------------------------------------------
* preset_switch.spice : ideal preset switch for loop debugging
* ---------------------------------------------------------------------------

.subckt preset_switch en vref vctrl vdd vss
spre vref vctrl en vss preset_model
.model preset_model sw vt={vdd/2} vh=0.1 ron=1k roff=1e13
.ends preset_switch
