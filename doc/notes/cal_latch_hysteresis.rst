Calibration Comparator Hysteresis
=================================

1 Failure
---------

The first comparator (three preamplifier stages, a StrongARM latch and a NAND
SR latch on its outputs) tripped at +57 uV on a rising ramp at the typical
corner with no mismatch, where a symmetric circuit should trip at zero. The
stages ahead of the latch were balanced within a few microvolts at the trip,
so the offset sat in the latch.

2 Cause
-------

The NAND gates of the SR latch hung directly on the StrongARM outputs. The
input capacitance of a NAND gate depends on the state of its other input, so
each decision left the two latch outputs unequally loaded for the next one.
On a slow ramp that reads as hysteresis of about 20 mV at the latch input.

3 Fix
-----

Each StrongARM output drives an inverter, and the inverters drive a NOR SR
latch. Both StrongARM outputs precharge high, so the inverter outputs start
every decision low and the latch state no longer reaches the regenerating
nodes. The same bench then tripped at +2.7 uV, one step of its ramp.
