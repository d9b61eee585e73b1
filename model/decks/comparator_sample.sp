Jasrez comparator threshold of one mismatch sample
*******************************************************************************
* comparator_sample.sp
* Rising-ramp threshold of one mismatch sample
*******************************************************************************

.param period = {400n - 300n*speed}
.param high   = {0.45*period}
.param edge   = 1n
.param span   = 16m
.param slope  = 1m
.param cycles = {2*span/slope}

vcell  supply 0 {vdd}
vclock clock  0 pulse({vdd} 0 {high-edge} {edge} {edge} {period-high-edge} {period})
rclock clock  phi2 50

*------------------------------------------------------------------------------
* Second integrator outputs, rising
*------------------------------------------------------------------------------
* One rising ramp is enough, because the hysteresis is taken from the nominal
* comparator. The span holds about five sigma of the sample offsets.
vramp  diff  0    pwl(0 {-span} {cycles*period} {span})
vcm    cm    0    0.9
eypos  ypos  cm   diff 0 0.5
eyneg  yneg  cm   diff 0 -0.5
rypos  ypos  inp  20k
ryneg  yneg  inn  20k
cypos  inp   0    0.5p
cyneg  inn   0    0.5p

xdut   inp inn phi2 bit bitb dout supply 0 comparator
cbit   bit   0 40f
cbitb  bitb  0 40f
cdout  dout  0 30f

.ic v(xdut.q)=0 v(xdut.qb)={vdd}
.options reltol=1e-4
* A 5 ns step limit is enough, because only the decision of each cycle is read
* and the ramp is linear.
.tran 0.1n {cycles*period} 0 5n

.control
set num_threads=1
save v(phi2) v(bit) v(inp) v(inn)
run
set wr_singlescale
set wr_vecnames
wrdata comparator_sample.txt v(phi2) v(bit) v(inp) v(inn)
.endc

.end
