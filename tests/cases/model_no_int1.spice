*******************************************************************************
* model_no_int1.spice
* Loop capacitors without the first integrator
*******************************************************************************
* model_loop.spice without int1, int1_network and int1_array: the top level
* places an INT1 that the text lacks.

.subckt jasrez vinp vinn vdd vss
Xint1 vinp vinn y1p y1n vdd vss int1
Xint2 y1p y1n y2p y2n vdd vss int2
Xdet  y2p y2n vdd vss detector
Cwy1p y1p vss 30f
.ends jasrez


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
