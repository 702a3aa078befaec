Extracted Pump Too Slow to Simulate
===================================

1 Failure
---------

The first benches on the drawn pump simulated Magic's flat extraction as
signoff writes it (build/extracted/chargepump.spice), with 431 MOS devices and
656 wiring capacitors in place of the schematic's 111 devices. At typical the
model flow of the loop bench took 1009 s of CPU, where the model bench takes
about 520 s on the schematic, and loop_settle took about 17 CPU minutes, where
it took 11 minutes of wall time in the clean CI run of d34ac02. The pump bench
of signoff/chargepump.toml took 39 CPU minutes for its 48 samples. The pulse bench
(benches/pump_pulse.sp, two pumps at a 2 ps maximum step over 262 ns) had not
finished after signoff's 30 minutes. Counted over the benches that simulate
the pump, a clean CI run would have grown by about 280 CPU minutes, to about
820, or two hours on 8 cores.

2 Cause
-------

Every mirror, pair and cascode is drawn as unit devices or separate fingers,
with dummies at the ends of every array, and Magic extracts each as its own
device. The units of one device are exactly parallel, so the cost buys no
accuracy, and the 55 dummies with all four terminals on one net carry nothing.

3 Fix
-----

layout/merge_units.py rewrites the extraction with the units of each device
as one instance with m and mult, their mean junction areas and perimeters,
and the dummies left out. It keeps every capacitor. signoff/chargepump.toml
names the result as the cell's extracted netlist, and signoff matches it
against the schematic before it is simulated. In the clean CI run of dd3e93e
signoff/pll.toml named it too, and its loop bench took 141 to 165 CPU minutes
a corner against 106 to 124 on the schematic. On it the
model bench at typical took 556 s of CPU and the pump configuration's 48
samples 8.5 CPU minutes, and the pump bench's figures at typical with no
mismatch equal those of the full extraction (trim code 32, Icp 16.008 uA,
mismatch 0.0206 %). The runs were ``signoff sim signoff/pll.toml model
--corner typical``, ``signoff run signoff/chargepump.toml`` and ``signoff sim
signoff/chargepump.toml pump --corner typical --samples 0`` on both netlists.

The kit normalises each device's threshold mismatch by the square root of
w l mult, so mult must equal m. In a test deck with 80 mismatch seeds, one
instance with m=14 and mult=14 gave a drain current spread of 5.3e-7 A and 14
separate units 6.0e-7 A, within the sampling error, while m=14 alone gave
2.3e-6 A, the spread of one unit scaled by 14.
