Leakage into vcp with the Pump Disabled
=======================================

1 Failure
---------

At fast process, 125 C and 1.71 V the pump bench measured 45 to 50 nA flowing
at vcp with en low. Over 100 us of standby that current moves the control
voltage by about 30 mV, which the loop would have to pull back on exit.

2 Cause
-------

While en was low, a transmission gate held the dump node at vcp so that the
dump buffer would start without slewing. The wide source and sink devices stay
connected to the dump node through the steering gates while they are off, so
their leakage at 125 C flowed through that gate into vcp.

3 Fix
-----

The dump node is no longer held while en is low. It floats to where the leakage
puts it, and the 20 uA buffer returns it to vcp once en rises, within the
settling that benches/pump_enable.sp measures. Only the replica node is still
held at vcp. The pump bench prints this current as leak_off_na, and at that
crossing it fell to 0.37 to 0.95 nA over four mismatch samples.
