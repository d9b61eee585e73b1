*******************************************************************************
* model_int2_flat.spice
* Loop capacitors with the second integrator flat, as extracted
*******************************************************************************
* The values of model_loop.spice with the INT2 network flattened into int2,
* its nets prefixed by the instance name as the extraction writes them, and
* wiring between the plates: 0.8 fF on Ci2, 1.2 fF on Cs2, none on Cd2.
* Expected: Ci2 400.8 fF, Cs2 201.2 fF, Cd2 100 fF, so c = 201.2/400.8 and
* d = 100/400.8.

.subckt jasrez vinp vinn vdd vss
Xint1 vinp vinn y1p y1n vdd vss int1
Xint2 y1p y1n y2p y2n vdd vss int2
Xdet  y2p y2n vdd vss detector
Cwy1p y1p vss 30f
.ends jasrez

.subckt int1 vinp vinn outp outn vdd vss
Xota  sump sumn outp outn vdd vss ota1
Xnet  vinp vinn sump sumn outp outn vdd vss int1_network
.ends int1

.subckt int1_network vinp vinn sump sumn outp outn vdd vss
Xarray sump sumn outp outn topp topn bsp bsn bdp bdn bgp bgn int1_array
XMsnp  topp phi2e sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
.ends int1_network

.SUBCKT int1_array sump sumn outp outn topp topn bsp bsn bdp bdn bgp bgn
* Ci1, five units a side on p, one merged device on n
XCip_1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCip_2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCip_3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCip_4 outp sumn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCip_5 sumn outp
+ sky130_fd_pr__cap_mim_m3_1 w = 9.85 l = 9.85
XCin   sump outn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=19.85
* Cs1
XCsp_1 topp bsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCsp_2 topp bsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=4.85 ; half unit
XCsn   topn bsn sky130_fd_pr__cap_mim_m3_1 w=14.85 l=9.85
* Cd1, the n side with a multiplier
XCdp   topp bdp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCdn   topn bdn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=4.85 m=2
* Cg
XCgp   topp bgp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=2.35
XCgn   topn bgn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=2.35
* dummies and a wire estimate, not loop capacitors
XCx_1  vss vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Cwire  sump vss 10f
.ENDS int1_array

.subckt int2 y1p y1n outp outn vdd vss
* Ci2, two units on p, one merged device on n
XC0  sumn outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1  outp sumn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2  sump outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=2 mult=2
* Cs2 and Cd2
XC3  xnet_topp xnet_bsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC4  xnet_topn xnet_bsn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC5  xnet_topp xnet_bdp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=4.85
XC6  xnet_topn xnet_bdn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=4.85
* dummies
XC7  vss vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* wiring between the plates
C0   sumn outp 0.8f
C1   outn sump 0.8f
C2   xnet_topp xnet_bsp 1.2f
C3   xnet_bsn xnet_topn 1.2e-15
* wiring elsewhere
C4   xnet_topp vss 2.5f
C5   xnet_bdp sumn 0.3f
X8   xnet_topp phi2e sumn vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.15
.ends int2

.subckt detector y2p y2n vdd vss
XCahp  thp ahp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCahn  thn ahn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCalp  tlp alp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCaln  tln aln sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCbhp  thp bhp sky130_fd_pr__cap_mim_m3_1 w=5.85 l=4.85
XCbhn  thn bhn sky130_fd_pr__cap_mim_m3_1 w=5.85 l=4.85
XCblp  tlp blp sky130_fd_pr__cap_mim_m3_1 w=5.85 l=4.85
XCbln  tln bln sky130_fd_pr__cap_mim_m3_1 w=5.85 l=4.85
.ends detector
