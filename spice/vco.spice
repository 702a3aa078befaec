* ---------------------------------------------------------------------------
* vco.spice : three-stage differential ring oscillator
* ---------------------------------------------------------------------------

.subckt vco vctrl en ibias band5 band4 band3 band2 band1 band0 out vdd vss

* ---------------------------------------------------------------------------
* Ring
* ---------------------------------------------------------------------------
* The last stage returns to the first with p and n swapped, which gives the
* loop its odd inversion. A straight return would latch.
xstage1 ring1p ring1n ring2p ring2n band5 band4 band3 band2 band1 band0 vbp vbn vdd vss vco_stage
xstage2 ring2p ring2n ring3p ring3n band5 band4 band3 band2 band1 band0 vbp vbn vdd vss vco_stage
xstage3 ring3p ring3n ring1n ring1p band5 band4 band3 band2 band1 band0 vbp vbn vdd vss vco_stage

* ---------------------------------------------------------------------------
* Bias and output
* ---------------------------------------------------------------------------
xbias   vctrl en ibias vbp vbn vdd vss vco_vi
xbuffer ring1n ring1p out vdd vss vco_buffer

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* stage to stage, about 40 um each
cw1p ring2p vss 4f
cw1n ring2n vss 4f
cw2p ring3p vss 4f
cw2n ring3n vss 4f

* return across the ring plus the tap to the buffer, about 80 um
cw3p ring1p vss 8f
cw3n ring1n vss 8f

* bias lines along the three stages, about 100 um
cwbp vbp    vss 10f
cwbn vbn    vss 10f

.ends vco
