PFD Pulse Width Mismatch
========================

1 Failure
---------

A 20-sample mismatch run of the first sized detector at the typical corner,
with ideal edges on ref and fb, gave a spread of 4.1 ps (one sigma) in the
difference between the up and dn pulse widths with aligned inputs. Three
sigma is above the 10 ps that the static phase error budget gives to the
detector and its input path together.

2 Cause
-------

The devices on the paths from the clock inputs and from the reset to the
outputs were 1 to 3 um wide, and the fixed wire and output loads made their
delays steep functions of each threshold.

3 Fix
-----

Every width in the detector was doubled and the reset delay pair re-sized to
keep the pulse at about 200 ps. With the detector's ref and fb on one driver,
the spread is now 1.87 ps over 16 samples (own_width_diff_ps of
benches/pfd.sp). With one sky130_fd_sc_hd__buf_2 on each input it is 5.43 ps,
so the buffers that drive the detector at the top level must have wider
devices than a buf_2.
