Jasrez comparator offset of one mismatch sample
*******************************************************************************
* comparator_offset.sp
* Input-referred offset and hysteresis of one sample
*******************************************************************************

*------------------------------------------------------------------------------
* Timing and ramps
*------------------------------------------------------------------------------
* A coarse rising ramp finds the threshold within one step, then a fine
* triangle about it finds the rising and the falling threshold within a
* tenth of its own step. The offset is their midpoint.
.param period = {400n-300n*speed}
.param high   = {0.45*period}
.param edge   = 1n
.param centre = 0
.param span   = 40m
.param slope  = 2m
.param legs   = 1
.param climb  = {2*span/slope*period}

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vcell  supply 0 {vdd}

*------------------------------------------------------------------------------
* phi2 from the clock generator
*------------------------------------------------------------------------------
vclock clock 0 pulse({vdd} 0 {high-edge} {edge} {edge} {period-high-edge} {period})
rclock clock phi2 50

*------------------------------------------------------------------------------
* Second integrator outputs
*------------------------------------------------------------------------------
vramp  diff  0    pwl(0 {centre-span} {climb} {centre+span} {2*climb} {centre-span})
vcm    cm    0    0.9
eypos  ypos  cm   diff 0 0.5
eyneg  yneg  cm   diff 0 -0.5

* OTA2 output resistance and load (estimate)
rypos  ypos  inp  20k
ryneg  yneg  inn  20k
cypos  inp   0    0.5p
cyneg  inn   0    0.5p

* unloaded replica, the input free of kickback
rrpos  ypos  refp 20k
rrneg  yneg  refn 20k
crpos  refp  0    0.5p
crneg  refn  0    0.5p

*------------------------------------------------------------------------------
* Device under test and loads
*------------------------------------------------------------------------------
xdut   inp inn phi2 bit bitb dout supply 0 comparator

* DAC gating gates of both integrators (estimate)
cbit   bit   0 40f
cbitb  bitb  0 40f

* DOUT pin and wire (estimate)
cdout  dout  0 30f

.ic v(xdut.q)=0 v(xdut.qb)={vdd}
.options reltol=1e-4
.tran 0.1n {legs*climb}

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* Each threshold is the midpoint of the inputs at the last decision before
* the bit changes and at the one that changes it.
.control
set num_threads=1
save v(supply) v(phi2) v(bit) v(refp) v(refn)

* coarse rising ramp, 2 mV a cycle over +-40 mV
run
let half = v(supply)[0]/2
meas tran first when v(phi2)=$&half fall=1
meas tran second when v(phi2)=$&half fall=2
let period = second - first
let reference = v(refp) - v(refn)
meas tran coarse_up when v(bit)=$&half rise=1
let decision = first + period*floor((coarse_up - first)/period)
let before = decision - period
meas tran coarse_high find reference at=$&decision
meas tran coarse_low find reference at=$&before
let coarse = (coarse_high + coarse_low)/2
let inside = decision gt first + period/2
set coarse = $&coarse
set inside = $&inside
set half = $&half
set period = $&period
set first = $&first

* fine triangle, 0.2 mV a cycle over +-2 mV about the coarse threshold
alterparam centre = $coarse
alterparam span = 2m
alterparam slope = 0.2m
alterparam legs = 2
reset
run
let reference = v(refp) - v(refn)
meas tran fine_up when v(bit)=$half rise=1
let rising = $first + $period*floor((fine_up - $first)/$period)
let inside = $inside * (rising gt $first + $period/2)
let before = rising - $period
meas tran rise_high find reference at=$&rising
meas tran rise_low find reference at=$&before
meas tran fine_down when v(bit)=$half fall=1 from=$&fine_up
let falling = $first + $period*floor((fine_down - $first)/$period)
let before = falling - $period
meas tran fall_low find reference at=$&falling
meas tran fall_high find reference at=$&before

let upper = (rise_high + rise_low)/2
let lower = (fall_high + fall_low)/2
let offset_mv = 1e3*(upper + lower)/2
let hysteresis_mv = 1e3*(upper - lower)
let coarse_mv = 1e3*$coarse

* A threshold outside the ramp leaves no offset to print.
if inside
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "coarse_mv = $&coarse_mv"
else
  echo "threshold outside the ramp"
end
.endc

.end
