Jasrez first integrator settling bench
*******************************************************************************
* int1.sp
* 0.5 V differential output step, references at the rails
*******************************************************************************

.param tper  = {100n + 300n*(1 - speed)}

*------------------------------------------------------------------------------
* Step sizing
*------------------------------------------------------------------------------
* Rail references move Cd1 by 2*vdd, which is 0.37 V at 1.62 V and 0.46 V at
* 1.98 V. An input sampled in the same direction makes up the rest of the
* 0.5 V step at every supply. a1 and b1 are Cd1/Ci1 and Cs1/Ci1 (36 and 37 of
* 311 units).
.param a1    = {36/311}
.param b1    = {37/311}
.param xstep = {(0.5 - 2*a1*vdd)/b1}

*------------------------------------------------------------------------------
* Supply, references and common mode, 50 ohm and 1 nH each
*------------------------------------------------------------------------------
* Cycle nstep is the step, after 20 cycles for the CMFB to settle. The
* references sit at the rails from 3 ns into its phi1, after the previous
* phi2 has opened, until 3 ns into the next cycle.
.param nstep = 20
.param ton   = {tper/4 + nstep*tper + 3n}
.param toff  = {tper/4 + (nstep + 1)*tper + 3n}
Vdd    vsup  0 {vdd}
Vrp    srp   0 pwl(0 1.15 {ton} 1.15 {ton + 1n} {vdd} {toff} {vdd} {toff + 1n} 1.15)
Vrn    srn   0 pwl(0 0.65 {ton} 0.65 {ton + 1n} 0    {toff} 0     {toff + 1n} 0.65)
Vcm    scm   0 0.9
Rrp    srp   lrp   50
Lrp    lrp   vrefp 1n
Rrn    srn   lrn   50
Lrn    lrn   vrefn 1n
Rcm    scm   lcm   50
Lcm    lcm   vcm   1n
XCdrp  vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XCdrn  vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XCdcm  vcm   0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

*------------------------------------------------------------------------------
* Input, 500 ohm a pin, xstep in the step cycle
*------------------------------------------------------------------------------
Vip    sip   0 pwl(0 0.9 {ton} 0.9 {ton + 1n} {0.9 + xstep/2} {toff} {0.9 + xstep/2} {toff + 1n} 0.9)
Vin    sin   0 pwl(0 0.9 {ton} 0.9 {ton + 1n} {0.9 - xstep/2} {toff} {0.9 - xstep/2} {toff + 1n} 0.9)
Rip    sip   vinp  500
Rin    sin   vinn  500

*------------------------------------------------------------------------------
* Clock, speed and bias
*------------------------------------------------------------------------------
Vclk   sclk  0 pulse(0 {vdd} {tper/4} 1n 1n {tper/2 - 1n} {tper})
Rclk   sclk  clk   50
Vspd   sspd  0 {speed*vdd}
Rspd   sspd  speed 500
Ibias  0     ibias 10u
Rbias  ibias 0     10Meg
Cbias  ibias 0     1p

*------------------------------------------------------------------------------
* Bit from the comparator
*------------------------------------------------------------------------------
* The comparator sees +-50 mV that alternates 10 ns into each cycle, so the
* bit keeps its real timing after the fall of phi2. The bit is high in odd
* cycles, and low (feedback -1, adding to the input) in even cycles, the step
* included, so y1 steps by a and back before the step.
Vcmpp  scmpp 0 pulse(0.95 0.85 {tper/4 + tper + 10n} 1n 1n {tper - 1n} {2*tper})
Vcmpn  scmpn 0 pulse(0.85 0.95 {tper/4 + tper + 10n} 1n 1n {tper - 1n} {2*tper})
Rcmpp  scmpp cmpp  20k
Rcmpn  scmpn cmpn  20k
Xcmp   cmpp cmpn phi2 bit bitb dout vsup 0 comparator
Cdout  dout  0     20f

*------------------------------------------------------------------------------
* First integrator with its clock, bias and next stage
*------------------------------------------------------------------------------
Xclk   clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vsup 0 clockgen
Xbias  ibias speed ib1 ib2 vsup 0 bias
Xint1  vinp vinn y2p y2n bit bitb y1p y1n vrefp vrefn vcm ib1
+      phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vsup 0 int1
Xint2  y1p y1n bit bitb y2p y2n vrefp vrefn vcm ib2
+      phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vsup 0 int2
Xdet   y2p y2n vrefp vrefn vcm phi1 phi1b phi1e phi1eb phi2 phi2b rst rstb vsup 0 detector

* wire estimates, as at the top level
Cwy1p  y1p   0 30f
Cwy1n  y1n   0 30f
Cwy2p  y2p   0 30f
Cwy2n  y2n   0 30f
Cwbit  bit   0 20f
Cwbitb bitb  0 20f
Cwp1   phi1  0 50f
Cwp1b  phi1b 0 50f
Cwp1e  phi1e 0 50f
Cwp1eb phi1eb 0 50f
Cwp2   phi2  0 50f
Cwp2b  phi2b 0 50f
Cwp2e  phi2e 0 50f
Cwp2eb phi2eb 0 50f
Cwrst  rst   0 30f
Cwrstb rstb  0 30f

* comparator input pair in place of the comparator (estimate)
Ccmpp  y2p   0 15f
Ccmpn  y2n   0 15f

*------------------------------------------------------------------------------
* Bench parameters, recorded for the post script
*------------------------------------------------------------------------------
Vptper ptper 0 {tper}
Vpvdd  pvdd  0 {vdd}
Vpstep pstep 0 {nstep}

*------------------------------------------------------------------------------
* Run and waveforms for the post script
*------------------------------------------------------------------------------
.options reltol=1e-4
* The sparse KLU solver: the same reading at a fifth less CPU time
.option klu
.save v(y1p) v(y1n) v(phi2) v(phi2e) v(ptper) v(pvdd) v(pstep)
.tran {tper/1000} {tper/4 + (nstep + 2)*tper}

.control
set num_threads=1
run
linearize v(y1p) v(y1n) v(phi2) v(phi2e) v(ptper) v(pvdd) v(pstep)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(y1p) v(y1n) v(phi2) v(phi2e) v(ptper) v(pvdd) v(pstep)
.endc

.end
