*******************************************************************************
* int2.spice
* Second integrator, OTA2 and its switched-capacitor network
*******************************************************************************

.subckt int2 y1p y1n bit bitb outp outn vrefp vrefn vcm ibias
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vdd vss

Xota   sump sumn outp outn vcm ibias phi1 phi1b phi2 phi2b vdd vss ota2
Xnet   y1p y1n bit bitb sump sumn outp outn vrefp vrefn vcm
+      phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vdd vss int2_network

.ends int2
