Dump Node Offset Set the Pump's Own Charge
==========================================

1 Failure
---------

With the inputs aligned, the pulse bench (benches/pump_pulse.sp) gave a net
charge of +0.082, -0.053 and +0.280 fC a cycle at typical, slow and fast. The
calibration balances the mean UP and DN on-times, so it ends with the sink
offset by this charge over the on-time. At fast and a 0.55 ns mean on-time
that is 2.9 % of Icp, against the 1 % that the plan allows after calibration.

2 Cause
-------

A development copy of the pulse bench at typical with the dump node held at
vcp by an ideal source gave -0.004 fC, and +0.128 fC with the node held 2 mV
above vcp. The charge therefore came from the dump node's offset, which the
cascode drains pout and nout (about 66 fF together) carry into vcp whenever a
current is steered. A DC sweep with both currents dumped put the dump node
+9.3 mV above vcp at 0.35 V and -6.1 mV below it at 1.4 V, at typical. Each
half of the buffer had its pair drains and mirror drains at different
voltages (one side a diode, the other the output), so channel-length
modulation made a current error that grew with the distance of vcp from
mid-rail.

3 Fix
-----

Every pair and mirror of the buffer now has a cascode. The pair cascodes
(low-threshold devices on standard-threshold pairs) have their gates on vcp,
so both pair drains sit one threshold difference above the tail. The mirror
cascodes are self-biased from the mirror input. A first version with 10 um
mirror loads held the offset within 0.3 mV from 0.5 to 1.1 V but reached
-30 mV at 1.4 V at typical, because the mirror input fell below the pair
cascode's source at high vcp. Wider mirror loads (40 um PMOS, 20 um NMOS)
and 1 um cascodes moved that edge to about 1.35 V. The DC offset of the
schematic is now within 0.6 mV from 0.4 to 1.2 V at every corner and -0.9 mV
at 1.3 V at slow, and the switching charge that was left is described in
pump_switching_charge.rst. The pulse bench gives -0.030, -0.030 and +0.024 fC
a cycle at typical, slow and fast (``signoff sim signoff/pll.toml pump_pulse
--corner CORNER``, schematic).
