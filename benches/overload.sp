Jasrez overload recovery bench
*******************************************************************************
* overload.sp
* 1.2 FS for 50 cycles, then the opposite -6 dBFS peak
*******************************************************************************

.include $ROOT/cells/jasrez.spice

.include $ROOT/benches/pins.spice

.param tper  = {100n + 300n*(1 - speed)}

*------------------------------------------------------------------------------
* Input: 20 cycles at zero, 50 at vin, 50 at -vin/2.4
*------------------------------------------------------------------------------
* Steps fall a quarter period before a cycle starts, in phi2, when the input
* capacitors are off the pins.
.param tover = {20*tper}
.param tback = {70*tper}
Vip    sip   0 pwl(0 0.9 {tover} 0.9 {tover + 1n} {0.9 + 0.5*vin}
+                  {tback} {0.9 + 0.5*vin} {tback + 1n} {0.9 - 0.5*vin/2.4})
Vin    sin   0 pwl(0 0.9 {tover} 0.9 {tover + 1n} {0.9 - 0.5*vin}
+                  {tback} {0.9 - 0.5*vin} {tback + 1n} {0.9 + 0.5*vin/2.4})

*------------------------------------------------------------------------------
* Supply, references, clock, speed and bias
*------------------------------------------------------------------------------
Vdd    vsup  0 {vdd}
Vrp    srp   0 1.15
Vrn    srn   0 0.65
Vcm    scm   0 0.9
Vclk   sclk  0 pulse(0 {vdd} {tper/4} 1n 1n {tper/2 - 1n} {tper})
Vspd   sspd  0 {speed*vdd}
Ibias  0     ibias 10u

*------------------------------------------------------------------------------
* Bench parameters, recorded for the post script
*------------------------------------------------------------------------------
Vptper ptper 0 {tper}
Vpvin  pvin  0 {vin}

*------------------------------------------------------------------------------
* Run and waveforms for the post script
*------------------------------------------------------------------------------
.save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(ptper) v(pvin)
* The sparse KLU solver: a quarter less CPU time on the whole modulator
.option klu
* A truncation-error factor of 10 (7 by default) takes an eighth less CPU
* time and moves the per-cycle change of y1 by 0.036 mV rms from a run at
* reltol=1e-4, against 0.027 mV at the default (design notes 9.3).
.options trtol=10

* A 2.5 ns maximum step at both speeds: with 10 ns steps at slow speed the
* trapezoidal rule rings on idle latch nodes and flips the detector's latches
* at a clock breakpoint (design notes, section 2.9).
.tran {tper/40} {120*tper + tper/4} 0 2.5n

.control
set num_threads=1
run
linearize v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(ptper) v(pvin)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(ptper) v(pvin)
.endc

.end
