Jasrez start-up bench
*******************************************************************************
* startup.sp
* Supply ramp in 5 us, then 100 cycles at zero input
*******************************************************************************

.include $ROOT/cells/jasrez.spice

.include $ROOT/benches/pins.spice

.param tper  = {100n + 300n*(1 - speed)}
.param tramp = 5u

*------------------------------------------------------------------------------
* Supply ramp
*------------------------------------------------------------------------------
* The references, VCM, inputs, clock and bias come up with the supply, as from
* a board whose sources share the rail.
Vdd    vsup  0 pwl(0 0 {tramp} {vdd})
Bup    up    0 v = v(vsup)/{vdd}

Vrp    rrp   0 1.15
Vrn    rrn   0 0.65
Vcm    rcm   0 0.9
Brp    srp   0 v = v(rrp)*v(up)
Brn    srn   0 v = v(rrn)*v(up)
Bcm    scm   0 v = v(rcm)*v(up)
Bip    sip   0 v = v(rcm)*v(up)
Bin    sin   0 v = v(rcm)*v(up)

Vclk   rclk  0 pulse(0 {vdd} {tper/4} 1n 1n {tper/2 - 1n} {tper})
Bclk   sclk  0 v = v(rclk)*v(up)
Vspd   rspd  0 {speed*vdd}
Bspd   sspd  0 v = v(rspd)*v(up)
Bbias  0     ibias i = 10u*v(up)

*------------------------------------------------------------------------------
* Bench parameters, recorded for the post script
*------------------------------------------------------------------------------
Vptper ptper 0 {tper}
Vpramp pramp 0 {tramp}

*------------------------------------------------------------------------------
* Run and waveforms for the post script
*------------------------------------------------------------------------------
* No operating point: every node starts from zero with the supply.
.save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcm) v(ptper) v(pramp)
* The sparse KLU solver: a quarter less CPU time on the whole modulator
.option klu
* A truncation-error factor of 10 (7 by default) takes an eighth less CPU
* time and moves the per-cycle change of y1 by 0.036 mV rms from a run at
* reltol=1e-4, against 0.027 mV at the default (design notes 9.3).
.options trtol=10

* A 2.5 ns maximum step at fast speed and 5 ns at slow speed: with 10 ns
* steps at slow speed the trapezoidal rule rings on idle latch nodes and
* flips the detector's latches at a clock breakpoint (design notes, section
* 2.9).
.param tmax  = {2.5n + 2.5n*(1 - speed)}
.tran {tper/40} {tramp + 101*tper} 0 {tmax} uic

.control
set num_threads=1
run
linearize v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcm) v(ptper) v(pramp)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcm) v(ptper) v(pramp)
.endc

.end
