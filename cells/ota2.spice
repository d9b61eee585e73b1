*******************************************************************************
* ota2.spice
* Folded-cascode OTA with switched-capacitor CMFB, second integrator
*******************************************************************************

.subckt ota2 inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b vdd vss

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
* 24u/1u: 10 uA from the bias bank, three units of the 8u/1u mirror, so
* every current is a third above four units' to settle the step at ss
XMpd   pdx    ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=24    l=1    ad=6.96 as=6.96 pd=48.58 ps=48.58
* 24u/0.5u cascode: puts the top-source Vds on the diode so the copies match
XMpdc  ibias  vbpc   pdx    vdd  sky130_fd_pr__pfet_01v8     w=24    l=0.5  ad=6.96 as=6.96 pd=48.58 ps=48.58
* 8u/1u: one 3.3 uA unit each for vbn and vbnc, cascoded like the diode
* Every mirror uses one device bin (W of 7u to 100u, L of 1u) to keep the ratios.
XMpn   pnx    ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpnc  vbn    vbpc   pnx    vdd  sky130_fd_pr__pfet_01v8     w=4.4   l=0.5  ad=1.276 as=1.276 pd=9.38 ps=9.38
XMpc   pcx    ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpcc  vbnc   vbpc   pcx    vdd  sky130_fd_pr__pfet_01v8     w=4.4   l=0.5  ad=1.276 as=1.276 pd=9.38 ps=9.38
* 8u/1u: one 3.3 uA unit, cascoded like the sinks it drives
XMndc  vbn    vbnc   ndx    vss  sky130_fd_pr__nfet_01v8     w=1.18  l=1    ad=0.3422 as=0.3422 pd=2.94 ps=2.94
XMnd   ndx    vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
* Sink cascode bias: the 0.42u/3.2u device runs in triode and sets about
* 0.28 V on the sinks, tracking their overdrive from slow to fast speed
XMncb  vbnc   vbnc   nca    vss  sky130_fd_pr__nfet_01v8     w=1.18  l=1    ad=0.3422 as=0.3422 pd=2.94 ps=2.94
XMnca  nca    vbnc   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=3.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Start-up: this unit has no cascode, so it conducts whenever the ibias pin
* is low. Fed from vbn, the cascode bias had a zero-current state after a
* supply ramp, with vbpc high and every cascode off.
* 8u/1u: one unit, as XMpn
XMpu   vbs    ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8u/1u: mirrors the unit into XMns
XMnu   vbs    vbs    vss    vss  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
* Top cascode bias: the 0.7u/1u triode device sets about 0.22 V on the top
* sources, enough headroom for 1.2 V out at ss, 1.62 V
XMns   vbpc   vbs    vss    vss  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpcb  vbpc   vbpc   pca    vdd  sky130_fd_pr__pfet_01v8     w=4.4   l=0.5  ad=1.276 as=1.276 pd=9.38 ps=9.38
XMpca  pca    vbpc   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.7   l=1    ad=0.203 as=0.203 pd=1.98 ps=1.98

*------------------------------------------------------------------------------
* Input pair and tail
*------------------------------------------------------------------------------
* 2 x 80u/1u: 20 units, 72 uA (36 uA of slew each side)
XMt1   tail   vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=80    l=1    ad=23.2 as=23.2 pd=160.58 ps=160.58
XMt2   tail   vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=80    l=1    ad=23.2 as=23.2 pd=160.58 ps=160.58
* 12u/0.5u lvt: 0.5 mS, 0.2 V left across the tail at ss, -40 C
XMip   foldn  inp    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
XMin   foldp  inn    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58

*------------------------------------------------------------------------------
* Folded cascode
*------------------------------------------------------------------------------
* 2 x 100u/1u: 25 units, 83 uA, 15 % above the tail so no fold node collapses
XMsp1  foldp  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=100   l=1    ad=29 as=29 pd=200.58 ps=200.58
XMsp2  foldp  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=100   l=1    ad=29 as=29 pd=200.58 ps=200.58
XMsn1  foldn  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=100   l=1    ad=29 as=29 pd=200.58 ps=200.58
XMsn2  foldn  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=100   l=1    ad=29 as=29 pd=200.58 ps=200.58
* 50u/0.4u: the short channel keeps the fold pole (190 MHz) 2.4 times above
* the phi1 crossover at ff, slow, -40 C
XMcp   outp   vbpc   foldp  vdd  sky130_fd_pr__pfet_01v8     w=50    l=0.4  ad=14.5 as=14.5 pd=100.58 ps=100.58
XMcn   outn   vbpc   foldn  vdd  sky130_fd_pr__pfet_01v8     w=50    l=0.4  ad=14.5 as=14.5 pd=100.58 ps=100.58
* 13.5u/1u: 0.15 V overdrive at 40 uA
XMkp   outp   vbnc   sinkp  vss  sky130_fd_pr__nfet_01v8     w=13.5  l=1    ad=3.915 as=3.915 pd=27.58 ps=27.58
XMkn   outn   vbnc   sinkn  vss  sky130_fd_pr__nfet_01v8     w=13.5  l=1    ad=3.915 as=3.915 pd=27.58 ps=27.58
* 40u/1u fixed and 64u/1u under CMFB: 5 and 8 units, 60 % of the sink steered
XMfp   sinkp  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=40    l=1    ad=11.6 as=11.6 pd=80.58 ps=80.58
XMfn   sinkn  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=40    l=1    ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgp   sinkp  ctrl   vss    vss  sky130_fd_pr__nfet_01v8     w=64    l=1    ad=18.56 as=18.56 pd=128.58 ps=128.58
XMgn   sinkn  ctrl   vss    vss  sky130_fd_pr__nfet_01v8     w=64    l=1    ad=18.56 as=18.56 pd=128.58 ps=128.58

*------------------------------------------------------------------------------
* Output load and limit
*------------------------------------------------------------------------------
* 2 x 20 fF: sets the holding-phase crossover below the fold pole
XCcp   outp   outn   sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XCcn   outn   outp   sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
* 2u/0.35u: limit near +-1.3 V differential at the 25 uA slew current;
* a larger diode leaks enough at +-0.6 V to lower the gain at 85 C
XMlp   outn   outn   outp   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMln   outp   outp   outn   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------------------
* Common-mode feedback
*------------------------------------------------------------------------------
* 100 fF: sense divider about 0.6 onto the CMFB gates
XCsp   outp   ctrl   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCsn   outn   ctrl   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 50 fF: half the sense capacitor, refreshed to vcm and vbn in phi2
XCrp   rop    rcp    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCrn   ron    rcn    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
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

.ends ota2
