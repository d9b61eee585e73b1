Jasrez long sine record bench
*******************************************************************************
* sine.sp
* -6 dBFS sine record on the whole modulator, outside CI
*******************************************************************************

.include $ROOT/cells/jasrez.spice

.include $ROOT/benches/pins.spice

.param tper  = {100n + 300n*(1 - speed)}
.param lead  = 64

* tone in bin `tone` of a `record`-sample record, starting at `phase` (rad)
* at the first cycle after the lead-in
.param ftone = {tone/(record*tper)}
.param t0    = {tper/4 + lead*tper}

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* -6 dBFS: 0.5 V differential peak. The sine runs through the lead-in too, so
* the loop meets no step when the record starts.
Vdd    vsup  0 {vdd}
Vrp    srp   0 1.15
Vrn    srn   0 0.65
Vcm    scm   0 0.9
Vip    sip   0 sin(0.9  0.25 {ftone} 0 0 {(phase - 6.283185307*ftone*t0)*57.29577951})
Vin    sin   0 sin(0.9 -0.25 {ftone} 0 0 {(phase - 6.283185307*ftone*t0)*57.29577951})
Vclk   sclk  0 pulse(0 {vdd} {tper/4} 1n 1n {tper/2 - 1n} {tper})
Vspd   sspd  0 {speed*vdd}
Ibias  0     ibias 10u

*------------------------------------------------------------------------------
* Bench parameters, recorded for the post script
*------------------------------------------------------------------------------
Vptper ptper 0 {tper}
Vplead plead 0 {lead}
Vpvdd  pvdd  0 {vdd}
Vprec  prec  0 {record}
Vptone ptone 0 {tone}

*------------------------------------------------------------------------------
* Run and waveforms for the post script
*------------------------------------------------------------------------------
.save v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vinp) v(vinn) v(vcm) v(vrefp) v(vrefn)
+ v(ptper) v(plead) v(pvdd) v(prec) v(ptone)
* The sparse KLU solver and the maximum step of the dc bench. Gear
* integration: with the trapezoidal rule and the default charge tolerance the
* comparator's regeneration is stepped through in 0.1 ns steps, and at ss it
* decided against y2 of up to 20 mV (design notes, section 11.2).
.option klu
.option method=gear
.param tmax  = {2.5n + 2.5n*(1 - speed)}
.tran {tper/40} {(lead + record)*tper + tper/4} 0 {tmax}

.control
set num_threads=1
run
linearize v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vinp) v(vinn) v(vcm) v(vrefp) v(vrefn) v(ptper) v(plead) v(pvdd) v(prec) v(ptone)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vinp) v(vinn) v(vcm) v(vrefp) v(vrefn) v(ptper) v(plead) v(pvdd) v(prec) v(ptone)
.endc

.end
