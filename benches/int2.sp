Jasrez second integrator settling bench
*******************************************************************************
* int2.sp
* 0.5 V differential output step of INT2 alone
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
* Rail references would move Cd2 by 2*vdd*d, 0.81 to 0.99 V, more than the
* whole step, so the references keep their levels and the bit, low in the
* step cycle, adds d x 1 V. y1 steps in the same direction by the rest of
* the 0.5 V. c2 and d2 are Cs2/Ci2 and Cd2/Ci2 (4 and 1 of 4 units).
.param c2    = {4/4}
.param d2    = {1/4}
.param ystep = {(0.5 - 2*d2*(1.15 - 0.65))/c2}

*------------------------------------------------------------------------------
* Supply, references and common mode, 50 ohm and 1 nH each
*------------------------------------------------------------------------------
* Cycle nstep is the step, after 20 cycles for the CMFB to settle from its
* start-up state. nstep must be even, so the bit is low in the step.
* y1 moves 10 ns after the CLK rise, early in the phi1 in which Cs2 samples
* it, and moves back 10 ns into the next cycle, as the int1 bench's input.
.param nstep = 20
.param ton   = {tper/4 + nstep*tper + 10n}
.param toff  = {tper/4 + (nstep + 1)*tper + 10n}
Vdd    vsup  0 {vdd}
Vrp    srp   0 1.15
Vrn    srn   0 0.65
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
* First integrator output
*------------------------------------------------------------------------------
* OTA1 holds y1 in closed loop on Ci1 while Cs2 samples it in phi1. 500 ohm
* stands for its output impedance there, about 1/(gm*beta) of its 160 um
* input pair a side.
Vy1p   sy1p  0 pwl(0 0.9 {ton} 0.9 {ton + 1n} {0.9 + ystep/2} {toff} {0.9 + ystep/2} {toff + 1n} 0.9)
Vy1n   sy1n  0 pwl(0 0.9 {ton} 0.9 {ton + 1n} {0.9 - ystep/2} {toff} {0.9 - ystep/2} {toff + 1n} 0.9)
Ry1p   sy1p  y1p   500
Ry1n   sy1n  y1n   500
Cwy1p  y1p   0 30f
Cwy1n  y1n   0 30f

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
* with the wiring of the extracted INT2 as the real ones do. The on-resistance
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

* Gates of the blocks left out, estimates: the INT1 switches other than its
* DAC gating at 1.22 fF/um for 0.15 um gates and 2.3 fF/um for 0.35 um ones,
* plus the int1 bench's figures for the detector, the comparator clock, one
* DAC gating and one CMFB.
*
*   phase     INT1 switches        INT1 load   others   total
*   phi1      10u n                  12.2 fF   23 fF    35 fF
*   phi1b     18u p lvt              41.4 fF   17 fF    58 fF
*   phi1e     16u n                  19.5 fF    3 fF    23 fF
*   phi1eb    16u p lvt              36.8 fF    4 fF    41 fF
*   phi2      34u n                  41.5 fF   20 fF    62 fF
*   phi2b     34u p lvt              78.2 fF   16 fF    94 fF
*   phi2e     48u n                  58.6 fF    0 fF    59 fF
*   phi2eb    48u p lvt             110.4 fF    0 fF   110 fF
Cgp1   phi1   0 35f
Cgp1b  phi1b  0 58f
Cgp1e  phi1e  0 23f
Cgp1eb phi1eb 0 41f
Cgp2   phi2   0 62f
Cgp2b  phi2b  0 94f
Cgp2e  phi2e  0 59f
Cgp2eb phi2eb 0 110f

*------------------------------------------------------------------------------
* Bit from the comparator
*------------------------------------------------------------------------------
* The bit is high in odd cycles, and low (feedback -1, adding to the input) in
* even cycles, the step included, so y2 steps by d and back before the step.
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

* wire estimates, and the INT1 DAC gating gates
Cwbit  bit   0 20f
Cwbitb bitb  0 20f
Cgbit  bit   0 12f
Cgbitb bitb  0 12f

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
* Bias current from the bias bank
*------------------------------------------------------------------------------
* ib2 is the bank's cascoded sink, 4 units fast and 1 unit slow. The source
* carries the bank's own output current at -40 C on the OTA2 diode. The
* resistor and capacitor are the bank's output impedance there (.op and .ac
* of the bank into OTA2), and the resistor returns to the diode voltage at
* -40 C, so the current holds at 85 C, where the diode sits 0.2 V higher.
*
*   speed  figure             ss      tt      ff
*   1      current -40 C   9.838   9.873   9.904  uA
*   1      ib2 -40 C       0.403   0.596   0.788  V
*   1      rout -40 C       1.47    6.67    7.40  Mohm
*   1      rout 85 C        6.69    8.63    9.34  Mohm
*   1      cout             16.7    12.5    10.7  fF
*   0      current -40 C   2.463   2.471   2.478  uA
*   0      ib2 -40 C       0.476   0.668   0.860  V
*   0      rout -40 C       22.8    29.3    31.1  Mohm
*   0      rout 85 C        33.3    38.2    39.9  Mohm
*   0      cout             13.7    11.9    10.3  fF
.param ibank = {speed*pick(9.838u, 9.873u, 9.904u) + (1 - speed)*pick(2.463u, 2.471u, 2.478u)}
.param vbank = {speed*pick(0.403, 0.596, 0.788) + (1 - speed)*pick(0.476, 0.668, 0.860)}
.param rbnkc = {speed*pick(1.47Meg, 6.67Meg, 7.40Meg) + (1 - speed)*pick(22.8Meg, 29.3Meg, 31.1Meg)}
.param rbnkh = {speed*pick(6.69Meg, 8.63Meg, 9.34Meg) + (1 - speed)*pick(33.3Meg, 38.2Meg, 39.9Meg)}
.param cbank = {speed*pick(16.7f, 12.5f, 10.7f) + (1 - speed)*pick(13.7f, 11.9f, 10.3f)}
Ib2    ib2   0     {ibank}
Vb2    sb2   0     {vbank}
Rb2    ib2   sb2   r={warm(rbnkc, rbnkh)}
Cb2    ib2   0     {cbank}

*------------------------------------------------------------------------------
* Second integrator
*------------------------------------------------------------------------------
Xint2  y1p y1n bit bitb y2p y2n vrefp vrefn vcm ib2
+      phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vsup 0 int2

*------------------------------------------------------------------------------
* y2 load, the comparator input
*------------------------------------------------------------------------------
* The StrongARM input pair with its tail and drain precharge. Its clock is
* high while phi2 is low, which phi2b stands for here.
XKinp  kdp   y2p   ktail 0    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XKinn  kdn   y2n   ktail 0    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XKtail ktail phi2b 0     0    sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKrpa  kdp   phi2b vsup  vsup sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKrpb  kdn   phi2b vsup  vsup sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

*------------------------------------------------------------------------------
* y2 load, the overload detector
*------------------------------------------------------------------------------
* Each y2 node drives two sense capacitors (Ca): the high channel of its own
* side and the low channel of the other. Outside phi1 Ca follows y2 with its
* top node floating on Cb, whose bottom sits on the reference it holds there.
XMyhp   dahp   phi1b  y2p    0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMzhp   dahp   phi1   y2p    vsup  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvhp   dahp   phi1   vcm    0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwhp   dahp   phi1b  vcm    vsup  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtnhp  dthp   phi1e  vcm    0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtphp  dthp   phi1eb vcm    vsup  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCahp   dthp   dahp  sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCbhp   dthp   vrefn sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47

XMyhn   dahn   phi1b  y2n    0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMzhn   dahn   phi1   y2n    vsup  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvhn   dahn   phi1   vcm    0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwhn   dahn   phi1b  vcm    vsup  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtnhn  dthn   phi1e  vcm    0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtphn  dthn   phi1eb vcm    vsup  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCahn   dthn   dahn  sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCbhn   dthn   vrefp sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47

XMylp   dalp   phi1b  y2n    0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMzlp   dalp   phi1   y2n    vsup  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvlp   dalp   phi1   vcm    0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwlp   dalp   phi1b  vcm    vsup  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtnlp  dtlp   phi1e  vcm    0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtplp  dtlp   phi1eb vcm    vsup  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCalp   dtlp   dalp  sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCblp   dtlp   vrefn sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47

XMyln   daln   phi1b  y2p    0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMzln   daln   phi1   y2p    vsup  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvln   daln   phi1   vcm    0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwln   daln   phi1b  vcm    vsup  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtnln  dtln   phi1e  vcm    0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtpln  dtln   phi1eb vcm    vsup  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCaln   dtln   daln  sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCbln   dtln   vrefp sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47

* wire estimates, as at the top level
Cwy2p  y2p   0 30f
Cwy2n  y2n   0 30f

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
.option klu
.save v(y2p) v(y2n) v(phi2) v(phi2e) v(ptper) v(pvdd) v(pstep)
.tran {tper/1000} {tper/4 + (nstep + 2)*tper}

.control
set num_threads=1
run
linearize v(y2p) v(y2n) v(phi2) v(phi2e) v(ptper) v(pvdd) v(pstep)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(y2p) v(y2n) v(phi2) v(phi2e) v(ptper) v(pvdd) v(pstep)
.endc

.end
