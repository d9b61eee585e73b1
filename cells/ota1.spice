*******************************************************************************
* ota1.spice
* Folded-cascode OTA with switched-capacitor CMFB, first integrator
*******************************************************************************

.subckt ota1 inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b vdd vss

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
* 24u/1u: 20 uA from the bias bank, three units of the 8u/1u mirror
XMpd   pdx    ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=24    l=1    ad=6.96 as=6.96 pd=48.58 ps=48.58
* 50.25u/0.7u cascode: puts the top-source Vds on the diode so the copies match
XMpdc  ibias  vbpc   pdx    vdd  sky130_fd_pr__pfet_01v8     w=50.25 l=0.7  ad=14.57 as=14.57 pd=101.08 ps=101.08
* 8u/1u: one 5 uA unit each for vbn and vbnc, cascoded like the diode
* Every mirror uses one device bin (W of 7u to 100u, L of 1u) to keep the ratios.
XMpn   pnx    ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpnc  vbn    vbpc   pnx    vdd  sky130_fd_pr__pfet_01v8     w=12.3  l=0.7  ad=3.567 as=3.567 pd=25.18 ps=25.18
XMpc   pcx    ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpcc  vbnc   vbpc   pcx    vdd  sky130_fd_pr__pfet_01v8     w=12.3  l=0.7  ad=3.567 as=3.567 pd=25.18 ps=25.18
* 8u/1u: one 5 uA unit, cascoded like the sinks it drives
XMndc  vbn    vbnc   ndx    vss  sky130_fd_pr__nfet_01v8     w=2.36  l=1    ad=0.6844 as=0.6844 pd=5.3 ps=5.3
XMnd   ndx    vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
* Sink cascode bias: the 0.42u/1.6u device runs in triode and sets about
* 0.28 V on the sinks, tracking their overdrive from slow to fast speed
XMncb  vbnc   vbnc   nca    vss  sky130_fd_pr__nfet_01v8     w=2.36  l=1    ad=0.6844 as=0.6844 pd=5.3 ps=5.3
XMnca  nca    vbnc   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1.6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Start-up: this unit has no cascode, so it conducts whenever the ibias pin
* is low. Fed from vbn, the cascode bias had a zero-current state after a
* supply ramp, with vbpc high and every cascode off.
* 8u/1u: one unit, as XMpn
XMpu   vbs    ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8u/1u: mirrors the unit into XMns
XMnu   vbs    vbs    vss    vss  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
* Top cascode bias: the 1.37u/1u triode device sets about 0.23 V on the top
* sources, enough headroom for 1.2 V out at ss, 1.62 V
XMns   vbpc   vbs    vss    vss  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpcb  vbpc   vbpc   pca    vdd  sky130_fd_pr__pfet_01v8     w=12.3  l=0.7  ad=3.567 as=3.567 pd=25.18 ps=25.18
XMpca  pca    vbpc   vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.37  l=1    ad=0.3973 as=0.3973 pd=3.32 ps=3.32

*------------------------------------------------------------------------------
* Input pair and tail
*------------------------------------------------------------------------------
* 4 x 68u/1u: 34 units, 181 uA (90 uA of slew each side)
XMt1   tail   vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=68    l=1    ad=19.72 as=19.72 pd=136.58 ps=136.58
XMt2   tail   vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=68    l=1    ad=19.72 as=19.72 pd=136.58 ps=136.58
XMt3   tail   vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=68    l=1    ad=19.72 as=19.72 pd=136.58 ps=136.58
XMt4   tail   vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=68    l=1    ad=19.72 as=19.72 pd=136.58 ps=136.58
* 2 x 80u/1u lvt: offset sigma 1 mV, 0.2 V left across the tail at ss, -40 C
XMip1  foldn  inp    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=80    l=1    ad=23.2 as=23.2 pd=160.58 ps=160.58
XMip2  foldn  inp    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=80    l=1    ad=23.2 as=23.2 pd=160.58 ps=160.58
XMin1  foldp  inn    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=80    l=1    ad=23.2 as=23.2 pd=160.58 ps=160.58
XMin2  foldp  inn    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=80    l=1    ad=23.2 as=23.2 pd=160.58 ps=160.58

*------------------------------------------------------------------------------
* Folded cascode
*------------------------------------------------------------------------------
* 7 x 47u/1u: 41 units, 205 uA, 15 % above the tail so no fold node collapses
XMsp1  foldp  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=47    l=1    ad=13.63 as=13.63 pd=94.58 ps=94.58
XMsp2  foldp  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=47    l=1    ad=13.63 as=13.63 pd=94.58 ps=94.58
XMsp3  foldp  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=47    l=1    ad=13.63 as=13.63 pd=94.58 ps=94.58
XMsp4  foldp  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=47    l=1    ad=13.63 as=13.63 pd=94.58 ps=94.58
XMsp5  foldp  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=47    l=1    ad=13.63 as=13.63 pd=94.58 ps=94.58
XMsp6  foldp  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=47    l=1    ad=13.63 as=13.63 pd=94.58 ps=94.58
XMsp7  foldp  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=47    l=1    ad=13.63 as=13.63 pd=94.58 ps=94.58
XMsn1  foldn  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=47    l=1    ad=13.63 as=13.63 pd=94.58 ps=94.58
XMsn2  foldn  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=47    l=1    ad=13.63 as=13.63 pd=94.58 ps=94.58
XMsn3  foldn  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=47    l=1    ad=13.63 as=13.63 pd=94.58 ps=94.58
XMsn4  foldn  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=47    l=1    ad=13.63 as=13.63 pd=94.58 ps=94.58
XMsn5  foldn  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=47    l=1    ad=13.63 as=13.63 pd=94.58 ps=94.58
XMsn6  foldn  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=47    l=1    ad=13.63 as=13.63 pd=94.58 ps=94.58
XMsn7  foldn  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=47    l=1    ad=13.63 as=13.63 pd=94.58 ps=94.58
* 3 x 84u/0.5u: 0.1 V overdrive; the short channel puts the fold pole near
* 1 GHz at ss, -40 C, five times the phi1 crossover
XMcp1  outp   vbpc   foldp  vdd  sky130_fd_pr__pfet_01v8     w=84    l=0.5  ad=24.36 as=24.36 pd=168.58 ps=168.58
XMcp2  outp   vbpc   foldp  vdd  sky130_fd_pr__pfet_01v8     w=84    l=0.5  ad=24.36 as=24.36 pd=168.58 ps=168.58
XMcp3  outp   vbpc   foldp  vdd  sky130_fd_pr__pfet_01v8     w=84    l=0.5  ad=24.36 as=24.36 pd=168.58 ps=168.58
XMcn1  outn   vbpc   foldn  vdd  sky130_fd_pr__pfet_01v8     w=84    l=0.5  ad=24.36 as=24.36 pd=168.58 ps=168.58
XMcn2  outn   vbpc   foldn  vdd  sky130_fd_pr__pfet_01v8     w=84    l=0.5  ad=24.36 as=24.36 pd=168.58 ps=168.58
XMcn3  outn   vbpc   foldn  vdd  sky130_fd_pr__pfet_01v8     w=84    l=0.5  ad=24.36 as=24.36 pd=168.58 ps=168.58
* 48u/1u: 0.13 V overdrive at 110 uA
XMkp   outp   vbnc   sinkp  vss  sky130_fd_pr__nfet_01v8     w=48    l=1    ad=13.92 as=13.92 pd=96.58 ps=96.58
XMkn   outn   vbnc   sinkn  vss  sky130_fd_pr__nfet_01v8     w=48    l=1    ad=13.92 as=13.92 pd=96.58 ps=96.58
* 64u/1u fixed and 2 x 52u/1u under CMFB: 8 and 13 units, 60 % of the sink steered
XMfp   sinkp  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=64    l=1    ad=18.56 as=18.56 pd=128.58 ps=128.58
XMfn   sinkn  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=64    l=1    ad=18.56 as=18.56 pd=128.58 ps=128.58
XMgp1  sinkp  ctrl   vss    vss  sky130_fd_pr__nfet_01v8     w=52    l=1    ad=15.08 as=15.08 pd=104.58 ps=104.58
XMgp2  sinkp  ctrl   vss    vss  sky130_fd_pr__nfet_01v8     w=52    l=1    ad=15.08 as=15.08 pd=104.58 ps=104.58
XMgn1  sinkn  ctrl   vss    vss  sky130_fd_pr__nfet_01v8     w=52    l=1    ad=15.08 as=15.08 pd=104.58 ps=104.58
XMgn2  sinkn  ctrl   vss    vss  sky130_fd_pr__nfet_01v8     w=52    l=1    ad=15.08 as=15.08 pd=104.58 ps=104.58

*------------------------------------------------------------------------------
* Output load and limit
*------------------------------------------------------------------------------
* 2 x 120 fF: sets the holding-phase crossover below the fold pole
XCcp   outp   outn   sky130_fd_pr__cap_mim_m3_1 w=7.60 l=7.60
XCcn   outn   outp   sky130_fd_pr__cap_mim_m3_1 w=7.60 l=7.60
* 4u/0.35u: limit near +-1.3 V differential (1.29 V at ss, 85 C, 1.52 V at ff,
* -40 C); a larger diode leaks enough at +-0.6 V to lower the gain at 85 C
XMlp   outn   outn   outp   vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMln   outp   outp   outn   vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------------------
* Common-mode feedback
*------------------------------------------------------------------------------
* 200 fF: sense divider about 0.6 onto the CMFB gates
XCsp   outp   ctrl   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCsn   outn   ctrl   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* 100 fF: half the sense capacitor, refreshed to vcm and vbn in phi2
XCrp   rop    rcp    sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCrn   ron    rcn    sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 1u gates with lvt halves on the outputs and vcm, where a regular PMOS
* is nearly off at ss, 1.62 V, -40 C; ctrl and vbn sit low enough for NMOS
XMrp1  rop    phi1   outp   vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp2  rop    phi1b  outp   vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp3  rcp    phi1   ctrl   vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp4  rcp    phi1b  ctrl   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp5  rop    phi2   vcm    vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp6  rop    phi2b  vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp7  rcp    phi2   vbn    vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp8  rcp    phi2b  vbn    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn1  ron    phi1   outn   vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn2  ron    phi1b  outn   vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn3  rcn    phi1   ctrl   vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn4  rcn    phi1b  ctrl   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn5  ron    phi2   vcm    vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn6  ron    phi2b  vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn7  rcn    phi2   vbn    vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn8  rcn    phi2b  vbn    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota1
