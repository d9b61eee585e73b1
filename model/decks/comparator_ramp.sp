Jasrez comparator hysteresis for the loop model
*******************************************************************************
* comparator_ramp.sp
* Comparator hysteresis on a rising and a falling ramp
*******************************************************************************

.param period = {400n - 300n*speed}
.param high   = {0.45*period}
.param edge   = 1n
.param span   = 4m
.param slope  = 0.25m
.param cycles = {2*span/slope}

vcell  supply 0 {vdd}
vclock clock  0 pulse({vdd} 0 {high-edge} {edge} {edge} {period-high-edge} {period})
rclock clock  phi2 50

*------------------------------------------------------------------------------
* Second integrator outputs, up then down
*------------------------------------------------------------------------------
vramp  diff  0    pwl(0 {-span} {cycles*period} {span} {2*cycles*period} {-span})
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
* A 5 ns step limit gives the same decisions as 1 ns at less than half the cost
* at slow speed, because only the decision of each cycle is read.
.tran 0.1n {2*cycles*period} 0 5n

.control
set num_threads=1
save v(phi2) v(bit) v(diff) v(supply)
run
let half = v(supply)[0]/2
meas tran rise when v(bit)=$&half rise=1
meas tran fall when v(bit)=$&half fall=1 from=$&rise
* The decision behind each edge was taken at the last fall of phi2.
meas tran decided_up when v(phi2)=$&half fall=LAST from=0 to=$&rise
meas tran decided_down when v(phi2)=$&half fall=LAST from=$&rise to=$&fall
meas tran up find v(diff) at=$&decided_up
meas tran down find v(diff) at=$&decided_down
let hysteresis = up - down
echo "comparator_hysteresis_v = $&hysteresis"
.endc

.end
