comparator testbench
*******************************************************************************
* comparator.sp
* Comparator offset, decision delay, kickback and current
*******************************************************************************

*------------------------------------------------------------------------------
* Timing and stimulus
*------------------------------------------------------------------------------
.param period    = {400n - 300n*speed}
.param high      = {0.45*period}
.param edge      = 1n
.param step      = 1m
.param span      = 16m
.param slope     = 0.5m
.param cycles    = {2*span/slope}
.param tests     = 10
.param mode      = 0
.param threshold = 0

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vcell  supply 0 {vdd}
vspeed speed  0 {speed}

*------------------------------------------------------------------------------
* phi2 from the clock generator
*------------------------------------------------------------------------------
vclock clock 0 pulse({vdd} 0 {high-edge} {edge} {edge} {period-high-edge} {period})
rclock clock phi2 50

*------------------------------------------------------------------------------
* Second integrator outputs
*------------------------------------------------------------------------------
* The differential input is the sum of three sources, so one deck serves both
* runs. Mode 0 ramps from -span to +span, one slope a cycle, to find the
* threshold. Mode 1 steps by 1 mV either side of that threshold, changing at
* each rise of phi2, in the pattern + - + - + - + + - -.
vbase  base  0    {threshold}
vramp  ramp  base pwl(0 {-(1-mode)*span} {cycles*period} {(1-mode)*span})
vtest  diff  ramp pwl(0              {mode*step}
+                     {1*period}     {mode*step}  {1*period+edge} {-mode*step}
+                     {2*period}     {-mode*step} {2*period+edge} {mode*step}
+                     {3*period}     {mode*step}  {3*period+edge} {-mode*step}
+                     {4*period}     {-mode*step} {4*period+edge} {mode*step}
+                     {5*period}     {mode*step}  {5*period+edge} {-mode*step}
+                     {6*period}     {-mode*step} {6*period+edge} {mode*step}
+                     {8*period}     {mode*step}  {8*period+edge} {-mode*step}
+                     {10*period}    {-mode*step})
vcm    cm    0    0.9
eypos  ypos  cm   diff 0 0.5
eyneg  yneg  cm   diff 0 -0.5

* OTA2 output resistance and load (estimate)
rypos  ypos  inp  20k
ryneg  yneg  inn  20k
cypos  inp   0    0.5p
cyneg  inn   0    0.5p

* unloaded replica, the reference for kickback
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

* Start with bit low, so the first test decision toggles it.
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* Tighten the tolerance, because at the default the first 100 ps of
* regeneration are integrated coarsely and 1 mV inputs were decided wrongly.
.options reltol=1e-4
.tran 0.1n {(1-mode)*cycles*period + mode*tests*period}

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
.control
set num_threads=1
save v(supply) v(speed) v(phi2) v(bit) v(bitb) v(inp) v(inn) v(refp) v(refn) i(vcell)

* threshold ramp
run
let half = v(supply)[0]/2
meas tran fall1 when v(phi2)=$&half fall=1
meas tran fall2 when v(phi2)=$&half fall=2
let period = fall2 - fall1
let reference = v(refp) - v(refn)
meas tran flip when v(bit)=$&half rise=1
let before = flip - period
meas tran above find reference at=$&flip
meas tran below find reference at=$&before
let offset = (above + below)/2
set offset = $&offset
set half = $&half
set period = $&period

* 1 mV steps about the threshold
alterparam mode = 1
alterparam threshold = $offset
reset
run
let reference = v(refp) - v(refn)
let kick = abs(v(inp) - v(inn) - reference)
meas tran kickmax max kick
meas tran fall2 when v(phi2)=$half fall=2
meas tran fall8 when v(phi2)=$half fall=8
meas tran current avg i(vcell) from=$&fall2 to=$&fall8

let correct = 1
let previous = 0
let worst = 0
let k = 1
while k le 10
  meas tran decision when v(phi2)=$half fall=$&k
  let sample = decision + $period/2
  let finish = decision + $period
  meas tran input find reference at=$&decision
  meas tran level find v(bit) at=$&sample
  let expected = input gt $offset
  let correct = correct * ((level gt $half) eq expected)
  if expected ne previous
    meas tran crossbit when v(bit)=$half cross=1 from=$&decision
    meas tran crossbitb when v(bitb)=$half cross=1 from=$&decision
    let delay = crossbit - decision
    if crossbitb gt crossbit
      let delay = crossbitb - decision
    end
    if delay gt worst
      let worst = delay
    end
  else
    if expected
      meas tran glitch max v(bitb) from=$&decision to=$&finish
    else
      meas tran glitch max v(bit) from=$&decision to=$&finish
    end
    let correct = correct * (glitch lt $half)
  end
  let previous = expected
  let k = k + 1
end

let delay_ns = worst*1e9
let kickback_mv = kickmax*1e3
let idd_ua = -current*1e6
let offset_mv = $offset*1e3
echo "delay_ns = $&delay_ns"
echo "kickback_mv = $&kickback_mv"
echo "idd_ua = $&idd_ua"
echo "decisions_ok = $&correct"
echo "offset_mv = $&offset_mv"
.endc

.end
