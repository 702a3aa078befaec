.. ---------------------------------------------------------------------------
.. ring_current_flicker.rst : ring current flicker noise, its cause and fix
.. ---------------------------------------------------------------------------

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

3 Attempt 1
-----------

A copy of vco_vi with the input mirrors (XM5 to XM17 without the diodes) at
four times their width and length changed the current noise by less than
0.5 dB (section 2). It was not kept.

4 Attempt 2: Fix
----------------

Flicker current noise scales as gm/I squared over the gate area, so the ring
bias was redrawn around a larger current at a lower gm/I in larger and longer
devices (schematic/vco_vi.sch and schematic/vco_stage.sch, commits cd756e8
and e72e246):

* The bias cell's 50 uA enters a diode of 16 times its former area (W 24 um,
  L 6 um) and is copied 1:8 at the same length, so the fixed part of the ring
  current is 400 uA where it was 50 uA. The PMOS return diode and its copy
  into vbn are pfet_01v8_lvt at L 2 um and 256 um2 each.
* vbn's diode and the vbp mirror are at L 2 um and 192 to 384 um wide, and
  the three stages' tails at L 1 um (pfet_01v8_lvt 270 um, nfet_01v8
  240 um), so the three stages' tails mirror their diodes about 1:4 (PMOS)
  and 1:8 (NMOS) where they mirrored 1:42.
* The transconductor's input pairs and their PMOS return mirrors are longer
  (L 1 um and L 4 um) and carry eight times the current into resistor units
  of one eighth the value, which keeps K' a resistor ratio. vr comes from
  105 uA into four units of a quarter of the bias cell's unit.
* With the larger tails the NMOS half of the transconductor needs six
  resistor units, as the PMOS half has, so that the loop's bandwidth stays
  under 1.05 MHz at fast (design review E3).

A filter on vbn or vbp was not used: the tuning path from vctrl passes
through the same nodes, so its pole would fall inside the loop. The ring
therefore has no filtered node to hold in standby.

5 Attempt 2: Results
--------------------

benches/tail_noise.py runs the tail circuit of the jitter budget's
ring_noise deck (vco_vi from a noiseless 50 uA, the stages' tails at their
mean drain voltages) at five corner points and prints the relative noise of
the total tail current against the same bench on the cell of 70c44d1. The run
of ``python3 benches/tail_noise.py`` at e72e246 (schematic) gave the figures
in the table below.

========  ==========  ======  =======================  ======================
Point     Tails (uA)  K'      Noise at 0.1, 1, 2 MHz   Change (dB)
                      (1/V)   (dB re 1/Hz)
========  ==========  ======  =======================  ======================
tt, 27 C  2055, 2004  0.623   -138.9, -143.6, -144.4   -17.6, -14.4, -13.0
ss, 125   1748, 1893  0.588   -139.6, -143.4, -144.0   -16.6, -12.8, -11.4
ss, -40   1846, 1991  0.605   -138.2, -143.6, -144.6   -17.7, -15.0, -13.7
ff, -40   2257, 2058  0.651   -138.1, -143.6, -144.5   -18.0, -15.4, -14.1
ff, 125   2109, 1938  0.607   -139.3, -143.1, -143.7   -16.9, -13.0, -11.6
========  ==========  ======  =======================  ======================

Tails are the PMOS and NMOS tail currents of the three stages together. The
noise falls by 11.4 dB or more from 100 kHz to 2 MHz at every point, and by
the 15 dB aim at 100 kHz everywhere but not at 2 MHz. After the fix the noise
at 2 MHz is shared by many devices: in a .noise run at typical on the cell
of cd756e8 (five NMOS-half units, 0.1 to 0.2 dB quieter than e72e246) with each
device's share printed, vbn's diode (XM18) gave 16 % of the noise power,
the fixed current's input diode (XM5) 11 %, the vbp mirror (XM19) 7 %, and
the PMOS-half return mirror (XM16, XM17) 9 %, and flicker and thermal noise
are about equal there.

The model bench (``signoff sim signoff/pll.toml model --corner CORNER`` at
e72e246, the linear budget from the schematic) gives the jitter row as met,
with the figures in the table below.

========  ======  ====  ==============  ============  ==============
Corner    Jitter  Ring  Ring current    Bias share    Bandwidth
          (ps)    (ps)  (ps)            (ps)          (MHz)
========  ======  ====  ==============  ============  ==============
typical   22.5    20.3  19.6            6.8           0.81 to 0.85
slow      24.5    22.4  21.5            8.1           0.76 to 0.79
fast      21.6    18.7  18.0            5.7           0.88 to 0.98
========  ======  ====  ==============  ============  ==============

Against 111.8, 106.0 and 113.8 ps before, the row is met with a margin of
20 ps or more at every corner. The free-running ring reads -65.7 dBc/Hz at
100 kHz and -90.8 dBc/Hz at 1 MHz at typical (-49.8 and -77.7 before).

6 Cost
------

The fix costs power and area. The oscillator draws 6.6 mW at typical and
0.85 V against 4.2 mW before, and up to 8.6 mW at fast and -40 C
(``signoff sim signoff/pll.toml vco`` and ``vco_quick`` at e72e246), above
the plan's 5.5 mW for the ring and its buffers; the loop's power row keeps a
wide margin to its 20 mW. The ring starts from en in up to 23.1 ns (slow,
-40 C) where it took 16.3 ns, still inside the sequencer's ring lead of three
reference cycles; the model bench's allowance for this start is 40 ns. The
three stages' tail devices grow from about 380 to about 1530 um2 of gate,
which the floorplan of doc/blocks/vco.rst section 1.6 does not yet hold.
