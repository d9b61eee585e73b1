*******************************************************************************
* model_loop_flat.spice
* Loop capacitors with the first integrator flat, as extracted
*******************************************************************************
* The values of model_loop.spice with the INT1 array flattened into int1, its
* network nets prefixed by the instance name as the extraction writes them.

.subckt jasrez vinp vinn vdd vss
Xint1 vinp vinn y1p y1n vdd vss int1
Xint2 y1p y1n y2p y2n vdd vss int2
Xdet  y2p y2n vdd vss detector
Cwy1p y1p vss 30f
.ends jasrez

.subckt int1 vinp vinn outp outn vdd vss
* Ci1, five units a side on p, one merged device on n
XCip_1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCip_2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCip_3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCip_4 outp sumn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCip_5 sumn outp
+ sky130_fd_pr__cap_mim_m3_1 w = 9.85 l = 9.85
XCin   sump outn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=19.85
* Cs1
XCsp_1 xnet_topp xnet_bsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCsp_2 xnet_topp xnet_bsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=4.85 ; half unit
XCsn   xnet_topn xnet_bsn sky130_fd_pr__cap_mim_m3_1 w=14.85 l=9.85
* Cd1, the n side merged as the extraction merges units
XCdp   xnet_topp xnet_bdp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCdn   xnet_topn xnet_bdn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=4.85 m=2 mult=2
* Cg
XCgp   xnet_topp xnet_bgp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=2.35
XCgn   xnet_topn xnet_bgn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=2.35
* dummies and a wire estimate, not loop capacitors
XCx_1  vss vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Cwire  sump vss 10f
* Wiring between the plates of Ci1 and Cs1 adds 0.4 fF and 2.1 fF a side.
Cw1 xnet_topp xnet_bsp 2.1e-15
Cw2 xnet_bsn xnet_topn 2.1f
Cw3 sumn outp 0.4e-15
Cw4 outn sump 0.0004p
* DAC bottom plates to the summing nodes: 3 fF crossed and 1 fF direct a side
Cw7 xnet_bdp sumn 3f
Cw8 sump xnet_bdn 3e-15
Cw9 xnet_bdp sump 1f
Cw10 xnet_bdn sumn 1e-15
* a transistor and wiring elsewhere, not loop capacitors
X301 xnet_topp phi2e sumn vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.15
Cw5 xnet_topp vss 3.3e-15
Cw6 y2n xnet_topp 0.1e-15
.ends int1

.subckt int2 y1p y1n outp outn vdd vss
Xota  sump sumn outp outn vdd vss ota2
Xnet  y1p y1n sump sumn outp outn vdd vss int2_network
.ends int2


.subckt int2_network y1p y1n sump sumn outp outn vdd vss
XCip   sumn outp sky130_fd_pr__cap_mim_m3_1 w=19.85 l=9.85
XCin   sump outn sky130_fd_pr__cap_mim_m3_1 w=19.85 l=9.85
XCsp   topp bsp  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCsn   topn bsn  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCdp   topp bdp  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=4.85
XCdn   topn bdn  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=4.85
XMtsnp topp phi2e sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
.ends int2_network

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
