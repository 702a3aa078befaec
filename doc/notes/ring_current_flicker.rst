Ring Current Flicker Noise above the Jitter Limit
=================================================

1 Failure
---------

The jitter budget at typical gives 111.9 ps rms from 10 kHz to 25 MHz at
720 MHz, against the 45 ps limit and the plan's 20 ps for the ring. The ring
alone gives 111.6 ps, and 111.4 ps of it comes from the noise of the ring's
mean current. The free-running ring reads -49.8 dBc/Hz at 100 kHz and
-77.7 dBc/Hz at 1 MHz. The stage devices themselves give 5.8 ps, and the bias
block's share of the current 5.6 ps. The figures come from the schematic
(block runs of benches/blockruns.py at typical, then ``python3
model/jitter_budget.py PARAMS --run``).

2 Cause
-------

The relative noise of the tail current is 0.86 ppm/rtHz at 100 kHz and
0.35 ppm/rtHz at 1 MHz with a noiseless bias current, almost all of it flicker
noise of the small diodes in vco_vi that set the tail gates. In a .noise run
of the deck's tail circuit with each device's share printed, the vbn diode
(XM18, W 6 um, L 0.5 um) gave about 65 % of the noise power at 1 MHz, the vbp
mirror (XM19) about 17 % and the PMOS-half return mirror (XM16, XM17) about
8 %. The diodes are sized at 1/42 of the tails they mirror, so each carries
about 47 uA at a high gm/I, and their relative current noise reaches the ring
unchanged. vctrl moves the same current by only 0.66 per volt (K' of the tail
current), so the diodes' noise is worth about 0.5 uV/rtHz at vctrl at 1 MHz.
Because this path modulates the frequency directly, the loop removes it only
below its 0.77 MHz bandwidth, and the noise peaks there.

A copy of vco_vi with the input mirrors (XM5 to XM17 without the diodes) at
four times their width and length lowered the current noise by less than
0.5 dB, so those mirrors are not the cause.

3 Fix
-----

The fix is open and stands in signoff/pending with the jitter row. The ring
current needs about 9 dB less relative flicker noise from 100 kHz to 2 MHz.
Flicker current noise scales as gm/I squared over the gate area, so the vbn and
vbp diodes and the tails they mirror need a larger gate area at a lower gm/I,
for example the diodes at four times their width with four times their current
(a mirror ratio near 10) and the diodes and tails at a longer length together.
A filter on vbn or vbp can't be used, because the tuning path from vctrl
passes through the same nodes and its pole would fall inside the loop.
