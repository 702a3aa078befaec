Loop Operating Point with the Bandgap Off
=========================================

1 Failure
---------

When the bias block was swapped from its behavioural model to transistors in
the closed loop, the loop never locked. The control voltage stayed at its
preset, and the pump and ring currents were near zero from the first time
point.

2 Cause
-------

The operating point of the whole loop converged to the bandgap's zero-current
state. The bias block starts correctly on its own bench, where its start-up
circuit lifts the core during a supply ramp, but the loop deck starts from an
operating point with the supply already up. With hundreds of other nodes in the
matrix the Newton iteration found the degenerate solution first, and the
start-up circuit, which senses a core that stays off, cannot act at a time
point that never moves.

3 Fix
-----

The loop bench first runs the bias block alone with diode loads at the same
corner (run bias_point), reads every internal node voltage, and passes them to
the loop decks as .nodeset. The operating point then lands on the working
solution. The supply ramp itself was not used because the loop's presets would
have to settle again after it.
