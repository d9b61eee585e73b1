*******************************************************************************
* clockgen.spice
* Non-overlapping two-phase clock with early phases
*******************************************************************************

.subckt clockgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd vss

*------------------------------------------------------------------------------
* Clock input
*------------------------------------------------------------------------------
* 0.5u n, 1u p: 2 fF on the 50 ohm source
xckap   clkb           clk            vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xckan   clkb           clk            vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xckbp   clkbuf         clkb           vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xckbn   clkbuf         clkb           vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58

*------------------------------------------------------------------------------
* phi1
*------------------------------------------------------------------------------
* request gate
* The NOR input is the late true output of phi2, the last of its family to
* fall, so no phi1 signal can rise while a phi2 switch still conducts.
* 2u series pull-up: rise matches the 0.5u pull-down
xn1pa   stack1         clkb           vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn1pb   request1       phi2           stack1  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn1na   request1       clkb           vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xn1nb   request1       phi2           vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58

* gap delay
* 0.42u/1u n, 1u/1u p: 1 ns or more of gap at ff, 3 ns or less at ss
xg1ap   delay1a        request1       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xg1an   delay1a        request1       vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xg1bp   delay1b        delay1a        vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xg1bn   delay1b        delay1a        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xg1cp   delay1c        delay1b        vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xg1cn   delay1c        delay1b        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* 0.5u n, 1.3u p: sharp edge into the early split
xg1dp   early1         delay1c        vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18
xg1dn   early1         delay1c        vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58

* early-to-late delay
* 0.42u/1.2u n, 1u/1.2u p: 0.3 ns or more at ff
xl1ap   late1a         early1         vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=1.2  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xl1an   late1a         early1         vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.2  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* 0.5u n, 1.3u p: sharp edge into the late split
xl1bp   late1          late1a         vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18
xl1bn   late1          late1a         vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58

* early split and drivers
* The pass gate stands in for the inverter delay, so the true and complement
* drivers switch together.
* inverter 0.5u n, 1.3u p against pass gate 0.5u n, 1u p: equal delays
xse1p   early1_invert  early1         vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18
xse1n   early1_invert  early1         vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xte1n   early1_pass    vdd            early1  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xte1p   early1_pass    vss            early1  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
* 2u n, 5.5u p: 150 fF in 0.5 ns at ss, rise and fall balanced for skew
xde1tp  phi1e          early1_invert  vdd     vdd  sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 nf=1 ad=1.595  as=1.595  pd=11.58 ps=11.58
xde1tn  phi1e          early1_invert  vss     vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xde1cp  phi1eb         early1_pass    vdd     vdd  sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 nf=1 ad=1.595  as=1.595  pd=11.58 ps=11.58
xde1cn  phi1eb         early1_pass    vss     vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* late split and drivers
* inverter 0.5u n, 1.3u p against pass gate 0.5u n, 1u p: equal delays
xsl1p   late1_invert   late1          vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18
xsl1n   late1_invert   late1          vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xtl1n   late1_pass     vdd            late1   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xtl1p   late1_pass     vss            late1   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
* 2u n, 5.5u p: 150 fF in 0.5 ns at ss, rise and fall balanced for skew
xdl1tp  phi1           late1_invert   vdd     vdd  sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 nf=1 ad=1.595  as=1.595  pd=11.58 ps=11.58
xdl1tn  phi1           late1_invert   vss     vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xdl1cp  phi1b          late1_pass     vdd     vdd  sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 nf=1 ad=1.595  as=1.595  pd=11.58 ps=11.58
xdl1cn  phi1b          late1_pass     vss     vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

*------------------------------------------------------------------------------
* phi2
*------------------------------------------------------------------------------
* request gate
* The NOR input is the late true output of phi1, the last of its family to
* fall, so phi2 waits for phi1 in the same way.
* 2u series pull-up: rise matches the 0.5u pull-down
xn2pa   stack2         clkbuf         vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn2pb   request2       phi1           stack2  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn2na   request2       clkbuf         vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xn2nb   request2       phi1           vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58

* gap delay
* 0.42u/1u n, 1u/1u p: 1 ns or more of gap at ff, 3 ns or less at ss
xg2ap   delay2a        request2       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xg2an   delay2a        request2       vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xg2bp   delay2b        delay2a        vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xg2bn   delay2b        delay2a        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xg2cp   delay2c        delay2b        vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xg2cn   delay2c        delay2b        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* 0.5u n, 1.3u p: sharp edge into the early split
xg2dp   early2         delay2c        vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18
xg2dn   early2         delay2c        vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58

* early-to-late delay
* 0.42u/1.2u n, 1u/1.2u p: 0.3 ns or more at ff
xl2ap   late2a         early2         vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=1.2  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xl2an   late2a         early2         vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.2  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* 0.5u n, 1.3u p: sharp edge into the late split
xl2bp   late2          late2a         vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18
xl2bn   late2          late2a         vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58

* early split and drivers
* inverter 0.5u n, 1.3u p against pass gate 0.5u n, 1u p: equal delays
xse2p   early2_invert  early2         vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18
xse2n   early2_invert  early2         vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xte2n   early2_pass    vdd            early2  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xte2p   early2_pass    vss            early2  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
* 2u n, 5.5u p: 150 fF in 0.5 ns at ss, rise and fall balanced for skew
xde2tp  phi2e          early2_invert  vdd     vdd  sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 nf=1 ad=1.595  as=1.595  pd=11.58 ps=11.58
xde2tn  phi2e          early2_invert  vss     vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xde2cp  phi2eb         early2_pass    vdd     vdd  sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 nf=1 ad=1.595  as=1.595  pd=11.58 ps=11.58
xde2cn  phi2eb         early2_pass    vss     vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* late split and drivers
* inverter 0.5u n, 1.3u p against pass gate 0.5u n, 1u p: equal delays
xsl2p   late2_invert   late2          vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18
xsl2n   late2_invert   late2          vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xtl2n   late2_pass     vdd            late2   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xtl2p   late2_pass     vss            late2   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
* 2u n, 5.5u p: 150 fF in 0.5 ns at ss, rise and fall balanced for skew
xdl2tp  phi2           late2_invert   vdd     vdd  sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 nf=1 ad=1.595  as=1.595  pd=11.58 ps=11.58
xdl2tn  phi2           late2_invert   vss     vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xdl2cp  phi2b          late2_pass     vdd     vdd  sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 nf=1 ad=1.595  as=1.595  pd=11.58 ps=11.58
xdl2cn  phi2b          late2_pass     vss     vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

.ends clockgen
