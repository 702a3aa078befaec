rc step for the raw and table reader tests
* ---------------------------------------------------------------------------
* rc_step.sp : RC step written in every output format
* ---------------------------------------------------------------------------

v1 a 0 pwl(0 0 1n 0 1.1n 1)
r1 a b 1k
c1 b 0 1p

.control
set num_threads=1
tran 10p 8n 0 10p

set filetype=binary
write rc_step_binary.raw v(a) v(b) i(v1)
set filetype=ascii
write rc_step_ascii.raw v(a) v(b) i(v1)
set wr_vecnames
set wr_singlescale
wrdata rc_step.txt v(a) v(b) i(v1)

ac dec 5 1meg 1g
set filetype=binary
write rc_step_ac.raw v(b)

op
write rc_step_op.raw
.endc

.end
