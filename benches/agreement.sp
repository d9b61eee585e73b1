Jasrez model agreement bench
*******************************************************************************
* agreement.sp
* Sine after a 32-cycle lead-in, whole modulator on transistors
*******************************************************************************

.include $ROOT/cells/jasrez.spice

.include $ROOT/benches/pins.spice

.param tper  = {100n + 300n*(1 - speed)}
* The bench's command fails a run whose loop has not settled by the end of the
* lead-in, by the start-up row's criteria.
.param lead  = 32
.param ftone = {341/(65536*tper)}

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* -6 dBFS: 0.5 V differential peak, in the model's tone bin, from cycle lead
Vdd    vsup  0 {vdd}
Vrp    srp   0 1.15
Vrn    srn   0 0.65
Vcm    scm   0 0.9
Vip    sip   0 sin(0.9  0.25 {ftone} {tper/4 + lead*tper})
Vin    sin   0 sin(0.9 -0.25 {ftone} {tper/4 + lead*tper})
Vclk   sclk  0 pulse(0 {vdd} {tper/4} 1n 1n {tper/2 - 1n} {tper})
Vspd   sspd  0 {speed*vdd}
Ibias  0     ibias 10u

*------------------------------------------------------------------------------
* Bench parameters, recorded for the command
*------------------------------------------------------------------------------
Vptper ptper 0 {tper}
Vplead plead 0 {lead}
Vpvdd  pvdd  0 {vdd}

*------------------------------------------------------------------------------
* Run and waveforms for the command
*------------------------------------------------------------------------------
.save v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vinp) v(vinn) v(vcm)
+ v(ptper) v(plead) v(pvdd)
* The sparse KLU solver and the maximum step of the dc bench. Gear
* integration, because the bits are read against y2: with the trapezoidal
* rule the comparator decided against y2 of up to 20 mV at ss (design notes,
* section 11.2).
.option klu
.option method=gear
.param tmax  = {2.5n + 2.5n*(1 - speed)}
.tran {tper/40} {(lead + 256)*tper + tper/4} 0 {tmax}

.control
set num_threads=1
run
linearize v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vinp) v(vinn) v(vcm) v(ptper) v(plead) v(pvdd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vinp) v(vinn) v(vcm) v(ptper) v(plead) v(pvdd)
.endc

.end
