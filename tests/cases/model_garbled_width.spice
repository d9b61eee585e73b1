*******************************************************************************
* model_garbled_width.spice
* Loop capacitors with one unreadable width
*******************************************************************************
* model_loop.spice with a decimal comma in one width of Cg.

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
XCgp   topp bgp sky130_fd_pr__cap_mim_m3_1 w=1,85 l=2.35
XCgn   topn bgn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=2.35
* dummies and a wire estimate, not loop capacitors
XCx_1  vss vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Cwire  sump vss 10f
.ENDS int1_array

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
