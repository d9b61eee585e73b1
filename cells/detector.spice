*******************************************************************************
* detector.spice
* Overload detector on y2, integrator reset
*******************************************************************************

.subckt detector y2p y2n vrefp vrefn vcm phi1 phi1b phi1e phi1eb phi2 phi2b rst rstb vdd vss

*------------------------------------------------------------------------------
* Threshold networks
*------------------------------------------------------------------------------
* Each top node is held at vcm in phi1 with its sense capacitor (Ca) on vcm and
* its reference capacitor (Cb) on one reference. Outside phi1, Ca follows y2
* and Cb moves to the other reference, so the comparator sees
* Ca*y2 - Cb*(vrefp - vrefn)*2 and fires above (Cb/Ca) x 1.0 V.
* The bottom switches stay on y2 through the non-overlap gap, so none opens
* while the comparator decides at the fall of phi2. The top nodes are held by
* phi1e, which opens them before the bottoms move at the fall of phi1.
* The comparator inputs float, and its evaluation kicks them by an amount
* that grows with the supply: the threshold reads 1.07 V at ss and 1.19 V at
* ff with Ca = 20 fF and Cb/Ca = 1.10. Larger capacitors halve the spread and
* Cb/Ca = 1.07 centres it near 1.1 V.
* Ca 40 fF: about 50 fF on each y2 node with both channels
XCahp  thp  ahp  sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCahn  thn  ahn  sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCalp  tlp  alp  sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCaln  tln  aln  sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
* Cb 42.7 fF: Cb/Ca = 1.068
XCbhp  thp  bhp  sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
XCbhn  thn  bhn  sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
XCblp  tlp  blp  sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
XCbln  tln  bln  sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47

* top nodes to vcm in phi1e
* 1u lvt / 1u lvt: 60 fF, passes 0.9 V at ss
XMthpn thp  phi1e vcm   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMthpp thp  phi1eb vcm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMthnn thn  phi1e vcm   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMthnp thn  phi1eb vcm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtlpn tlp  phi1e vcm   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtlpp tlp  phi1eb vcm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtlnn tln  phi1e vcm   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtlnp tln  phi1eb vcm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ca bottoms: vcm in phi1, y2 otherwise; the low channel takes y2 crossed
* 1u lvt / 1u lvt: 20 fF over 0.3 to 1.5 V
XMahpv ahp  phi1  vcm   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMahpw ahp  phi1b vcm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMahpy ahp  phi1b y2p   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMahpz ahp  phi1  y2p   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMahnv ahn  phi1  vcm   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMahnw ahn  phi1b vcm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMahny ahn  phi1b y2n   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMahnz ahn  phi1  y2n   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMalpv alp  phi1  vcm   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMalpw alp  phi1b vcm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMalpy alp  phi1b y2n   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMalpz alp  phi1  y2n   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMalnv aln  phi1  vcm   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMalnw aln  phi1b vcm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMalny aln  phi1b y2p   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMalnz aln  phi1  y2p   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cb bottoms: p sides vrefp in phi1 and vrefn otherwise, n sides the reverse
* 1u lvt / 1u: vrefn passes the NMOS, vrefp at 1.15 V the regular PMOS
XMbhpa bhp  phi1  vrefp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbhpb bhp  phi1b vrefp vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbhpc bhp  phi1b vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbhpd bhp  phi1  vrefn vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbhna bhn  phi1  vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbhnb bhn  phi1b vrefn vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbhnc bhn  phi1b vrefp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbhnd bhn  phi1  vrefp vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMblpa blp  phi1  vrefp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMblpb blp  phi1b vrefp vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMblpc blp  phi1b vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMblpd blp  phi1  vrefn vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMblna bln  phi1  vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMblnb bln  phi1b vrefn vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMblnc bln  phi1b vrefp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMblnd bln  phi1  vrefp vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------------------------------------------------------------------------------
* Comparators
*------------------------------------------------------------------------------
* The main comparator, deciding at the fall of phi2 and holding until the next
Xcmph  thp thn phi2 fireh firehb douth vdd vss comparator
Xcmpl  tlp tln phi2 firel firelb doutl vdd vss comparator

*------------------------------------------------------------------------------
* Reset gating, rst = (fireh | firel) & phi2
*------------------------------------------------------------------------------
* 1u/4u NOR: flag low while either channel has fired
XMfna  quiet fireh vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfnb  quiet firel vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfpa  fq    fireh vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfpb  quiet firel fq    vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2u/8u NOR: rst = !(quiet | phi2b), 60 fF of reset gates
XMrna  rst   quiet vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrnb  rst   phi2b vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrpa  rq    quiet vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrpb  rst   phi2b rq    vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2u/4u inverter: 120 fF of reset PMOS gates
XMibn  rstb  rst   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMibp  rstb  rst   vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends detector
