*******************************************************************************
* int2_network.spice
* Second integrator switches, capacitors and DAC gating
*******************************************************************************

.subckt int2_network y1p y1n bit bitb sump sumn outp outn vrefp vrefn vcm
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vdd vss

*------------------------------------------------------------------------------
* Capacitors, unit 7.76u x 7.76u = 125 fF (Cd2)
*------------------------------------------------------------------------------
* One common-centroid array of units. Per side: Ci2 4 units, Cs2 4 (c = 1),
* Cd2 1 (d = 0.25).
Xarray sump sumn outp outn topp topn bsp bsn bdp bdn int2_array

*------------------------------------------------------------------------------
* Top plates
*------------------------------------------------------------------------------
* Cs2 and Cd2 share one top plate a side. Every gate passing 0.9 V pairs lvt
* halves: a regular PMOS is nearly off there at ss, 1.62 V, -40 C.
* 4u lvt / 4u lvt: 0.6 pF a side to vcm
XMtvnp topp phi1e  vcm  vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtvpp topp phi1eb vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtvnn topn phi1e  vcm  vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtvpn topn phi1eb vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 24u lvt / 24u lvt: in the feedback loop, about 0.9 kohm at ss
XMtsnp topp phi2e  sumn vss sky130_fd_pr__nfet_01v8_lvt w=24  l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMtspp topp phi2eb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=24  l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMtsnn topn phi2e  sump vss sky130_fd_pr__nfet_01v8_lvt w=24  l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMtspn topn phi2eb sump vdd sky130_fd_pr__pfet_01v8_lvt w=24  l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

*------------------------------------------------------------------------------
* Input branch, Cs2 samples y1
*------------------------------------------------------------------------------
* 4u lvt / 4u lvt: 0.5 pF from the OTA1 output, 0.5 to 1.3 V
XMinnp bsp phi1   y1p  vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinpp bsp phi1b  y1p  vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinnn bsn phi1   y1n  vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinpn bsn phi1b  y1n  vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 16u lvt / 16u lvt: bottom plate to vcm in phi2, in series with the top
* gate; at 4u its 5.4 kohm with Cs2 held the step's tail near 7 ns at ss
XMicnp bsp phi2   vcm  vss sky130_fd_pr__nfet_01v8_lvt w=16  l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMicpp bsp phi2b  vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMicnn bsn phi2   vcm  vss sky130_fd_pr__nfet_01v8_lvt w=16  l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMicpn bsn phi2b  vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

*------------------------------------------------------------------------------
* DAC gating
*------------------------------------------------------------------------------
* lowb = !(phi1 & bit | phi2 & bitb): p side to vrefn, n side to vrefp
* highb = !(phi1 & bitb | phi2 & bit): p side to vrefp, n side to vrefn
* 1u/2u series stacks: 20 fF of switch gates
XMlna1 lowb  phi1  lna   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlna2 lna   bit   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlnb1 lowb  phi2  lnb   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlnb2 lnb   bitb  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlpa1 lpm   phi1  vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpa2 lpm   bit   vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpb1 lowb  phi2  lpm   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpb2 lowb  bitb  lpm   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhna1 highb phi1  hna   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhna2 hna   bitb  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhnb1 highb phi2  hnb   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhnb2 hnb   bit   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhpa1 hpm   phi1  vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhpa2 hpm   bitb  vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhpb1 highb phi2  hpm   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhpb2 highb bit   hpm   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1u/2u inverters
XMlin  low   lowb  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlip  low   lowb  vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhin  high  highb vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhip  high  highb vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------------------
* DAC branch, Cd2
*------------------------------------------------------------------------------
* 4u lvt / 8u: 125 fF within a nanosecond at ss; vrefn passes the NMOS, vrefp
* at 1.15 V the regular PMOS
XMdlnp bdp low   vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdlpp bdp lowb  vrefn vdd sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdhnp bdp high  vrefp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdhpp bdp highb vrefp vdd sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdlnn bdn low   vrefp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdlpn bdn lowb  vrefp vdd sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdhnn bdn high  vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdhpn bdn highb vrefn vdd sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

*------------------------------------------------------------------------------
* Overload reset
*------------------------------------------------------------------------------
* rst shorts each integrating capacitor for one phi2 after the detector fires.
* 8u lvt / 8u lvt: about 2.7 kohm at ss, its pole with Cs2 and Cd2 well
* above the OTA2 crossover in unity feedback
XMrsnp sumn rst    outp vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrspp sumn rstb   outp vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrsnn sump rst    outn vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrspn sump rstb   outn vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends int2_network
