Device Bypass Put the Loop in a False Operating Point
=====================================================

1 Failure
---------

With every block on transistors, the ten-cycle run of the loop bench (run
loop_check at typical) showed the oscillator at 1.13 GHz in place of the
720 MHz of its own block run at the same band and control voltage, and the
control voltage fell by 0.24 V in 200 ns. One cycle in eight moved vcp against
the phase error, so transistor_correction_ok was 0.

2 Cause
-------

The loop decks ran with ``.option bypass=1``, which had been added to shorten
the transient. With bypass the operating point failed its direct solution and
dynamic gmin stepping, and true gmin stepping ended in a state with every kit
buffer output near 0.84 V. The bias block started the transient from there and
settled with vref at 1.6 V in place of 0.856 V, so the ring and pump currents
were far from their block runs. Removing any one block let the solution
converge, which hid the cause in the swap sequence. The fitted-oscillator runs
were affected in their pump current in the same way.

3 Fix
-----

Bypass is off in every loop deck. The operating point then converges by
dynamic gmin stepping to the bias block's own state, and a 60 ns transient ran
in 50 s in place of 60 s. The loop bench now compares vref in each loop run
with the bias block's own operating point and stops with an error when it
differs by more than 2 %.
