Bias Start-up Relaxation
========================

1 Failure
---------

At the slow corner and -40 C, start-up took 1.07 us. The core current first
overshot to 48 uA, then fell to zero, and the kick had to start it a second
time.

2 Cause
-------

The kick was released when an NMOS mirror of vbn overcame a weak pull-up. The
kick pulled vg far down before vbn, which charges several pF of tail gates,
could answer, so the current overshot. The amplifier then drove vg to vdd and
turned the core fully off, and the kick came back only after vbn had decayed.

3 Fix
-----

The kick is now released by a PMOS finger on vg itself, compared with a weak
en-gated NMOS stack, so the release follows vg without lag. The NMOS bias
branch was raised to 8 uA with shorter tail fingers (L 1.5 um) to charge vbn
faster.
