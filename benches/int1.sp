Jasrez first integrator settling bench
*******************************************************************************
* int1.sp
* 0.5 V differential output step of INT1 alone
*******************************************************************************

.param tper  = {100n + 300n*(1 - speed)}

*------------------------------------------------------------------------------
* Corner selection
*------------------------------------------------------------------------------
* The deck knows its corner only by the supply, so pick() takes the ss, tt or
* ff column of a table by vdd (1.62, 1.8, 1.98 V). Resistances also follow
* the temperature through warm(), linear between the -40 and 85 C figures.
.func pick(ss, tt, ff) {vdd < 1.71 ? ss : (vdd < 1.89 ? tt : ff)}
.func warm(cold, hot) {cold + (hot - cold)*(temper + 40)/125}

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
* Cycle nstep is the step, after 20 cycles for the CMFB to settle from its
* start-up state (18 leave 0.4 ns of error at ss, slow). nstep must be even,
* so the bit is low in the step.
* The references and the input move 10 ns after the CLK rise, when the phi2
* before has opened at every corner (4.5 ns at the latest), and move back
* 10 ns into the next cycle. At 3 ns their return would fall inside the
* measured window at ss, 85 C, where phi2e of the extracted INT1 opens 3.6 ns
* after the CLK rise, and upset the final value that the post script
* extrapolates.
.param nstep = 20
.param ton   = {tper/4 + nstep*tper + 10n}
.param toff  = {tper/4 + (nstep + 1)*tper + 10n}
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
* Clock phases
*------------------------------------------------------------------------------
* Each phase is a bench source behind a resistor standing for the clock
* generator's output inverter. The table gives the 50 % crossings at the
* clock generator's outputs, loaded by both integrator networks, the
* detector and the comparator, in ns after the CLK edge that starts them
* (CLK rises at tper/4 and every tper after). They come from the int1_drive
* bench at speed 1, each the mean of its runs at -40 and 85 C, which differ
* by 0.7 ns at most and in the same direction for every phase. Speed 0 gives
* the same delays to 0.01 ns.
*
*   phase    after CLK rise        after CLK fall
*              ss    tt    ff        ss    tt    ff
*   phi1     7.16  5.10  3.94      4.28  3.09  2.42
*   phi1b    7.15  5.10  3.94      4.28  3.07  2.40
*   phi1e    6.67  4.75  3.66      3.42  2.52  2.01
*   phi1eb   6.70  4.77  3.67      3.43  2.51  1.99
*   phi2     4.30  3.10  2.41      7.14  5.10  3.96
*   phi2b    4.30  3.07  2.38      7.12  5.09  3.95
*   phi2e    3.46  2.54  2.02      6.68  4.76  3.68
*   phi2eb   3.49  2.54  2.00      6.70  4.78  3.70
*
* The 10-90 % edges there average 0.33, 0.24 and 0.20 ns rising and 0.27,
* 0.22 and 0.19 ns falling (ss, tt, ff). The source ramps are shorter,
* because the resistor and the pin load make up the rest, and the sources
* lead the table by the 0.06 to 0.09 ns that this adds.
.param p1r   = {pick(7.16, 5.10, 3.94)*1n}
.param p1f   = {pick(4.28, 3.09, 2.42)*1n}
.param p1br  = {pick(7.15, 5.10, 3.94)*1n}
.param p1bf  = {pick(4.28, 3.07, 2.40)*1n}
.param p1er  = {pick(6.67, 4.75, 3.66)*1n}
.param p1ef  = {pick(3.42, 2.52, 2.01)*1n}
.param p1ebr = {pick(6.70, 4.77, 3.67)*1n}
.param p1ebf = {pick(3.43, 2.51, 1.99)*1n}
.param p2r   = {pick(4.30, 3.10, 2.41)*1n}
.param p2f   = {pick(7.14, 5.10, 3.96)*1n}
.param p2br  = {pick(4.30, 3.07, 2.38)*1n}
.param p2bf  = {pick(7.12, 5.09, 3.95)*1n}
.param p2er  = {pick(3.46, 2.54, 2.02)*1n}
.param p2ef  = {pick(6.68, 4.76, 3.68)*1n}
.param p2ebr = {pick(3.49, 2.54, 2.00)*1n}
.param p2ebf = {pick(6.70, 4.78, 3.70)*1n}
.param crise = {pick(0.25, 0.17, 0.14)*1n}
.param cfall = {pick(0.10, 0.11, 0.11)*1n}
.param clead = {pick(0.09, 0.07, 0.06)*1n}
.param tclk  = {tper/4 - clead}

* edge on the CLK rise (r), edge on the CLK fall (f)
.func up(r, f) {tclk + r - crise/2}
.func uphigh(r, f) {tper/2 + f - r - crise/2 - cfall/2}
.func down(r, f) {tclk + r - cfall/2}
.func downlow(r, f) {tper/2 + f - r - crise/2 - cfall/2}

Vp1    sp1   0 pulse(0 {vdd} {up(p1r, p1f)} {crise} {cfall} {uphigh(p1r, p1f)} {tper})
Vp1b   sp1b  0 pulse({vdd} 0 {down(p1br, p1bf)} {cfall} {crise} {downlow(p1br, p1bf)} {tper})
Vp1e   sp1e  0 pulse(0 {vdd} {up(p1er, p1ef)} {crise} {cfall} {uphigh(p1er, p1ef)} {tper})
Vp1eb  sp1eb 0 pulse({vdd} 0 {down(p1ebr, p1ebf)} {cfall} {crise} {downlow(p1ebr, p1ebf)} {tper})
Vp2    sp2   0 pulse({vdd} 0 {down(p2r, p2f)} {cfall} {crise} {downlow(p2r, p2f)} {tper})
Vp2b   sp2b  0 pulse(0 {vdd} {up(p2br, p2bf)} {crise} {cfall} {uphigh(p2br, p2bf)} {tper})
Vp2e   sp2e  0 pulse({vdd} 0 {down(p2er, p2ef)} {cfall} {crise} {downlow(p2er, p2ef)} {tper})
Vp2eb  sp2eb 0 pulse(0 {vdd} {up(p2ebr, p2ebf)} {crise} {cfall} {uphigh(p2ebr, p2ebf)} {tper})

* Each resistor is the slope of the inverter's 10-90 % edge against load
* (100 to 250 fF, rise and fall averaged) divided by 2.2, so the edges slow
* with the wiring of the extracted INT1 as the real ones do. The on-resistance
* at 50 mV is about half of it and made the edges there too fast.
*
*   temp     ss     tt     ff
*   -40 C  1116    812    643  ohm
*    85 C  1123    865    706  ohm
.param rclkc = {pick(1116, 812, 643)}
.param rclkh = {pick(1123, 865, 706)}
Rp1    sp1   phi1   r={warm(rclkc, rclkh)}
Rp1b   sp1b  phi1b  r={warm(rclkc, rclkh)}
Rp1e   sp1e  phi1e  r={warm(rclkc, rclkh)}
Rp1eb  sp1eb phi1eb r={warm(rclkc, rclkh)}
Rp2    sp2   phi2   r={warm(rclkc, rclkh)}
Rp2b   sp2b  phi2b  r={warm(rclkc, rclkh)}
Rp2e   sp2e  phi2e  r={warm(rclkc, rclkh)}
Rp2eb  sp2eb phi2eb r={warm(rclkc, rclkh)}

* wire estimates, as at the top level
Cwp1   phi1   0 50f
Cwp1b  phi1b  0 50f
Cwp1e  phi1e  0 50f
Cwp1eb phi1eb 0 50f
Cwp2   phi2   0 50f
Cwp2b  phi2b  0 50f
Cwp2e  phi2e  0 50f
Cwp2eb phi2eb 0 50f

* Gates of the blocks left out: INT2 DAC gating, detector and comparator
* clock from the charge they draw at tt (int1_drive), and about 3.5 fF of
* OTA2 CMFB switches on phi1, phi1b, phi2 and phi2b. The INT2 switches on y1
* and on the Cs2 top plate are instantiated below.
Cgp1   phi1   0 23f
Cgp1b  phi1b  0 17f
Cgp1e  phi1e  0 3f
Cgp1eb phi1eb 0 4f
Cgp2   phi2   0 20f
Cgp2b  phi2b  0 16f

*------------------------------------------------------------------------------
* Bit from the comparator
*------------------------------------------------------------------------------
* The bit is high in odd cycles, and low (feedback -1, adding to the input) in
* even cycles, the step included, so y1 steps by a and back before the step.
* Each edge follows the CLK rise (the fall of phi2) by the comparator's
* decision, latch and buffer delay with 50 mV at its input. The figures come
* from the int1_drive bench as above.
*
*   edge          ss    tt    ff
*   bit rise    5.61  4.10  3.25  ns
*   bit fall    5.43  3.98  3.16  ns
*   bitb rise   5.57  4.07  3.23  ns
*   bitb fall   5.38  3.95  3.13  ns
*
* The 10-90 % edges there are 0.35, 0.26 and 0.22 ns rising and 0.22, 0.17
* and 0.14 ns falling. The resistors stand for the 2u p, 1u n output buffer
* in the same way as the phase drivers, from its edges into 40 and 140 fF.
*
*   temp     ss     tt     ff
*   -40 C  2955   2118   1720  ohm
*    85 C  2912   2217   1836  ohm
.param bur   = {pick(5.61, 4.10, 3.25)*1n}
.param buf   = {pick(5.43, 3.98, 3.16)*1n}
.param bbr   = {pick(5.57, 4.07, 3.23)*1n}
.param bbf   = {pick(5.38, 3.95, 3.13)*1n}
.param brise = {pick(0.30, 0.23, 0.21)*1n}
.param bfall = {pick(0.05, 0.05, 0.05)*1n}
.param blead = {pick(0.09, 0.07, 0.06)*1n}
.param tbit  = {tper/4 - blead + tper}
.param rbitc = {pick(2955, 2118, 1720)}
.param rbith = {pick(2912, 2217, 1836)}
Vbit   sbit  0 pulse(0 {vdd} {tbit + bur - brise/2} {brise} {bfall} {tper + buf - bur - brise/2 - bfall/2} {2*tper})
Vbitb  sbitb 0 pulse({vdd} 0 {tbit + bbf - bfall/2} {bfall} {brise} {tper + bbr - bbf - brise/2 - bfall/2} {2*tper})
Rbit   sbit  bit   r={warm(rbitc, rbith)}
Rbitb  sbitb bitb  r={warm(rbitc, rbith)}

* wire estimates, and the INT2 DAC gating gates
Cwbit  bit   0 20f
Cwbitb bitb  0 20f
Cgbit  bit   0 6f
Cgbitb bitb  0 6f

*------------------------------------------------------------------------------
* Detector quiet
*------------------------------------------------------------------------------
* The detector holds rst low with a 2u n and rstb high with a 4u p, each
* static, so each is a rail behind that device's on-resistance at 50 mV.
*
*   driver   temp     ss     tt     ff
*   rst      -40 C   407    324    269  ohm
*   rst       85 C   599    477    393  ohm
*   rstb     -40 C  1106    841    697  ohm
*   rstb      85 C  1093    871    732  ohm
.param rrstc  = {pick(407, 324, 269)}
.param rrsth  = {pick(599, 477, 393)}
.param rrstbc = {pick(1106, 841, 697)}
.param rrstbh = {pick(1093, 871, 732)}
Vrst   srst  0 0
Vrstb  srstb 0 {vdd}
Rrst   srst  rst   r={warm(rrstc, rrsth)}
Rrstb  srstb rstb  r={warm(rrstbc, rrstbh)}
Cwrst  rst   0 30f
Cwrstb rstb  0 30f

*------------------------------------------------------------------------------
* Second integrator output
*------------------------------------------------------------------------------
* y2 rests at vcm. OTA2 holds it in closed loop while the Cg branch samples
* it, and that branch draws only 17 fF a side, so 300 ohm stands in for its
* output impedance.
Vy2p   sy2p  0 0.9
Vy2n   sy2n  0 0.9
Ry2p   sy2p  y2p   300
Ry2n   sy2n  y2n   300
Cwy2p  y2p   0 30f
Cwy2n  y2n   0 30f

*------------------------------------------------------------------------------
* Bias current from the bias bank
*------------------------------------------------------------------------------
* ib1 is the bank's cascoded sink, 8 units fast and 2 units slow. The source
* carries the bank's own output current at -40 C on the OTA1 diode, 1 to 2 %
* under 20 and 5 uA. The resistor and capacitor are the bank's output
* impedance there (.op and .ac in int1_drive), and the resistor returns to
* the diode voltage at -40 C, so the current is also within 0.1 uA at 85 C,
* where the diode sits 0.2 V higher.
*
*   speed  figure             ss      tt      ff
*   1      current -40 C   19.65   19.73   19.80  uA
*   1      ib1 -40 C       0.356   0.549   0.741  V
*   1      rout -40 C       0.32    2.97    3.43  Mohm
*   1      rout 85 C        2.58    3.77    4.19  Mohm
*   1      cout             34.7    25.6    21.6  fF
*   0      current -40 C   4.923   4.939   4.955  uA
*   0      ib1 -40 C       0.441   0.633   0.826  V
*   0      rout -40 C       10.1    14.0    15.1  Mohm
*   0      rout 85 C        15.1    18.1    19.1  Mohm
*   0      cout             27.3    23.5    20.5  fF
.param ibank = {speed*pick(19.65u, 19.73u, 19.80u) + (1 - speed)*pick(4.923u, 4.939u, 4.955u)}
.param vbank = {speed*pick(0.356, 0.549, 0.741) + (1 - speed)*pick(0.441, 0.633, 0.826)}
.param rbnkc = {speed*pick(0.32Meg, 2.97Meg, 3.43Meg) + (1 - speed)*pick(10.1Meg, 14.0Meg, 15.1Meg)}
.param rbnkh = {speed*pick(2.58Meg, 3.77Meg, 4.19Meg) + (1 - speed)*pick(15.1Meg, 18.1Meg, 19.1Meg)}
.param cbank = {speed*pick(34.7f, 25.6f, 21.6f) + (1 - speed)*pick(27.3f, 23.5f, 20.5f)}
Ib1    ib1   0     {ibank}
Vb1    sb1   0     {vbank}
Rb1    ib1   sb1   r={warm(rbnkc, rbnkh)}
Cb1    ib1   0     {cbank}

*------------------------------------------------------------------------------
* First integrator
*------------------------------------------------------------------------------
Xint1  vinp vinn y2p y2n bit bitb y1p y1n vrefp vrefn vcm ib1
+      phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vsup 0 int1

*------------------------------------------------------------------------------
* y1 load, the INT2 input branch
*------------------------------------------------------------------------------
* Cs2 samples y1 in phi1 through the same switches as in the second
* integrator, so OTA1 drives its real load, and in phi2 the junctions of the
* open switches. Its top plate goes to vcm in phi1e and, in place of the OTA2
* summing node, to vcm again in phi2e.
XC2sp  t2p   b2p   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2sn  t2n   b2n   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XM2inp b2p phi1   y1p  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2ipp b2p phi1b  y1p  vsup sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2inn b2n phi1   y1n  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2ipn b2n phi1b  y1n  vsup sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2cnp b2p phi2   vcm  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2cpp b2p phi2b  vcm  vsup sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2cnn b2n phi2   vcm  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2cpn b2n phi2b  vcm  vsup sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2vnp t2p phi1e  vcm  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2vpp t2p phi1eb vcm  vsup sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2vnn t2n phi1e  vcm  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2vpn t2n phi1eb vcm  vsup sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2snp t2p phi2e  vcm  0    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2spp t2p phi2eb vcm  vsup sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2snn t2n phi2e  vcm  0    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2spn t2n phi2eb vcm  vsup sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates, as at the top level
Cwy1p  y1p   0 30f
Cwy1n  y1n   0 30f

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
