*******************************************************************************
* jasrez.spice
* Second-order delta-sigma modulator, top level
*******************************************************************************

.subckt jasrez vinp vinn vrefp vrefn vcm ibias clk speed dout vdd vss

*------------------------------------------------------------------------------
* Blocks
*------------------------------------------------------------------------------
Xclk   clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd vss clockgen
Xbias  ibias speed ib1 ib2 vdd vss bias
Xint1  vinp vinn y2p y2n bit bitb y1p y1n vrefp vrefn vcm ib1
+      phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vdd vss int1
Xint2  y1p y1n bit bitb y2p y2n vrefp vrefn vcm ib2
+      phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vdd vss int2
Xcmp   y2p y2n phi2 bit bitb dout vdd vss comparator
Xdet   y2p y2n vrefp vrefn vcm phi1 phi1b phi1e phi1eb phi2 phi2b rst rstb vdd vss detector

*------------------------------------------------------------------------------
* Reference and common-mode decoupling, 10 pF each
*------------------------------------------------------------------------------
XCdrp  vrefp vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XCdrn  vrefn vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XCdcm  vcm   vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

*------------------------------------------------------------------------------
* Wire estimates between blocks
*------------------------------------------------------------------------------
Cwy1p  y1p    vss 30f
Cwy1n  y1n    vss 30f
Cwy2p  y2p    vss 30f
Cwy2n  y2n    vss 30f
Cwbit  bit    vss 20f
Cwbitb bitb   vss 20f
Cwib1  ib1    vss 10f
Cwib2  ib2    vss 10f
Cwp1   phi1   vss 50f
Cwp1b  phi1b  vss 50f
Cwp1e  phi1e  vss 50f
Cwp1eb phi1eb vss 50f
Cwp2   phi2   vss 50f
Cwp2b  phi2b  vss 50f
Cwp2e  phi2e  vss 50f
Cwp2eb phi2eb vss 50f
Cwrst  rst    vss 30f
Cwrstb rstb   vss 30f

.ends jasrez
