*******************************************************************************
* int1.spice
* First integrator, OTA1 and its switched-capacitor network
*******************************************************************************

.subckt int1 vinp vinn y2p y2n bit bitb outp outn vrefp vrefn vcm ibias
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vdd vss

Xota   sump sumn outp outn vcm ibias phi1 phi1b phi2 phi2b vdd vss ota1
Xnet   vinp vinn y2p y2n bit bitb sump sumn outp outn vrefp vrefn vcm
+      phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vdd vss int1_network

.ends int1
