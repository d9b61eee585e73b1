Jasrez integrator steps for the loop model
*******************************************************************************
* steps.sp
* Integrator steps and output limits for the model
*******************************************************************************

.param tper  = {100n + 300n*(1 - speed)}

*------------------------------------------------------------------------------
* Step sizing
*------------------------------------------------------------------------------
* As in the int1 bench: from cycle nstep the references sit at the rails and
* the input makes up a 0.5 V step of y1 a cycle. The bit stays low from then
* on (bit_drive.spice), so both integrators run into their output limits.
.param a1    = {36/311}
.param b1    = {37/311}
.param xstep = {(0.5 - 2*a1*vdd)/b1}
.param nstep = 20
.param ton   = {tper/4 + nstep*tper + 3n}

*------------------------------------------------------------------------------
* Supply, references and common mode, 50 ohm and 1 nH each
*------------------------------------------------------------------------------
Vdd    vsup  0 {vdd}
Vrp    srp   0 pwl(0 1.15 {ton} 1.15 {ton + 1n} {vdd})
Vrn    srn   0 pwl(0 0.65 {ton} 0.65 {ton + 1n} 0)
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
* Input, 500 ohm a pin
*------------------------------------------------------------------------------
Vip    sip   0 pwl(0 0.9 {ton} 0.9 {ton + 1n} {0.9 + xstep/2})
Vin    sin   0 pwl(0 0.9 {ton} 0.9 {ton + 1n} {0.9 - xstep/2})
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
.include bit_drive.spice
Rcmpp  scmpp cmpp  20k
Rcmpn  scmpn cmpn  20k
Xcmp   cmpp cmpn phi2 bit bitb dout vsup 0 comparator
Cdout  dout  0     20f

*------------------------------------------------------------------------------
* Both integrators with their clock, bias and detector
*------------------------------------------------------------------------------
Xclk   clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vsup 0 clockgen
Xbias  ibias speed ib1 ib2 vsup 0 bias
Xint1  vinp vinn y2p y2n bit bitb y1p y1n vrefp vrefn vcm ib1
+      phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vsup 0 int1
Xint2  y1p y1n bit bitb y2p y2n vrefp vrefn vcm ib2
+      phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vsup 0 int2
* reset held off, so the limits are the OTAs' own
Vrst   rst   0     0
Vrstb  rstb  vsup  0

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

* comparator and detector inputs on y2 (estimate)
Ccmpp  y2p   0 65f
Ccmpn  y2n   0 65f

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
Vptper ptper 0 {tper}
Vpstep pstep 0 {nstep}
* The sparse KLU solver; a step of tper/400 reads the time constants within 1 %
* of tper/1000 at a third of the cost.
.option klu
.save v(y1p) v(y1n) v(y2p) v(y2n) v(phi2e) v(ptper) v(pstep)
.tran {tper/400} {tper/4 + (nstep + 5)*tper}

.control
set num_threads=1
run
linearize v(y1p) v(y1n) v(y2p) v(y2n) v(phi2e) v(ptper) v(pstep)
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(y1p) v(y1n) v(y2p) v(y2n) v(phi2e) v(ptper) v(pstep)
.endc

.end
