* ---------------------------------------------------------------------------
* loopfilter.spice : ideal third-order loop filter for loop debugging
* ---------------------------------------------------------------------------

.subckt loopfilter vcp vctrl vss
c2 vcp   vss  4.6p
r1 vcp   mid  8.4k
c1 mid   vss  160p
r3 vcp   vctrl 5k
c3 vctrl vss  2p
.ends loopfilter
