Overload detector testbench
*******************************************************************************
* detector.sp
* Detector firing threshold on both signs of y2
*******************************************************************************

*------------------------------------------------------------------------------
* Timing and stimulus
*------------------------------------------------------------------------------
.param period = {100n + 300n*(1 - speed)}
.param edge   = 1n
.param start  = 1.0
.param stop   = 1.2
.param cycles = 40
.param sign   = 1

*------------------------------------------------------------------------------
* Supplies, references and clock
*------------------------------------------------------------------------------
vcell  supply 0 {vdd}
vspeed rate   0 {speed}
vspan  span   0 {period}
vcm    scm    0 0.9
vrp    srp    0 1.15
vrn    srn    0 0.65
rcm    scm    lcm   50
lcm    lcm    cm    1n
rrp    srp    lrp   50
lrp    lrp    refp  1n
rrn    srn    lrn   50
lrn    lrn    refn  1n
ccm    cm     0     10p
crp    refp   0     10p
crn    refn   0     10p
vclock sclk   0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2 - edge} {period})
rclock sclk   clk   50
xclk   clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb supply 0 clockgen

*------------------------------------------------------------------------------
* Second integrator output
*------------------------------------------------------------------------------
* The differential ramps by 5 mV a cycle from start to stop, sign giving the
* polarity, behind the OTA2 output resistance and load (estimate).
vramp  diff   0 pwl(0 {sign*start} {cycles*period} {sign*stop})
eypos  ypos   cm    diff 0 0.5
eyneg  yneg   cm    diff 0 -0.5
rypos  ypos   y2p   20k
ryneg  yneg   y2n   20k
cypos  y2p    0     0.5p
cyneg  y2n    0     0.5p

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
xdut   y2p y2n refp refn cm phi1 phi1b phi1e phi1eb phi2 phi2b rst rstb supply 0 detector

* reset gates of both integrators and wire (estimate)
crst   rst    0 90f
crstb  rstb   0 150f

.options reltol=1e-4
.tran {period/200} {cycles*period}

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* The first reset after four cycles rises with phi2 of the cycle after the
* decision, so the input at the last fall of phi2 before it is the firing
* threshold. The latches start in either state, so a reset in the first
* cycles is no decision.
.control
set num_threads=1
save v(supply) v(span) v(phi2) v(rst) v(y2p) v(y2n)
let levels = vector(2)
let found = 1
foreach polarity 1 -1
  alterparam sign = $polarity
  reset
  run
  let half = v(supply)[0]/2
  let t_settled = 4*v(span)[0]
  let t_reset = -1
  let t_decision = -1
  meas tran t_reset when v(rst)=$&half rise=1 from=$&t_settled
  meas tran t_decision when v(phi2)=$&half fall=LAST from=$&t_settled to=$&t_reset
  let found = found * (t_reset gt 0) * (t_decision gt 0)
  let input = v(y2p) - v(y2n)
  meas tran level find input at=$&t_decision
  if $polarity gt 0
    let levels[0] = level
  else
    let levels[1] = -level
  end
end
if found
  let low = (levels[0] + levels[1] - abs(levels[0] - levels[1]))/2
  let high = (levels[0] + levels[1] + abs(levels[0] - levels[1]))/2
  let positive = levels[0]
  let negative = levels[1]
  echo "threshold_positive_v = $&positive"
  echo "threshold_negative_v = $&negative"
  echo "threshold_min_v = $&low"
  echo "threshold_max_v = $&high"
end
.endc

.end
