rc step with an operating point and a transient in one raw file
* ---------------------------------------------------------------------------
* rc_batch.sp : RC step for a batch raw file of two plots
* ---------------------------------------------------------------------------

v1 a 0 pwl(0 0 1n 0 1.1n 1)
r1 a b 1k
c1 b 0 1p

.op
.tran 10p 8n 0 10p

.end
