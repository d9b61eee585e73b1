* StrongARM comparator with SR latch
*******************************************************************************
* comparator.spice
* StrongARM comparator, SR latch and DOUT buffer
*******************************************************************************

.subckt comparator inp inn phi2 bit bitb dout vdd vss

*------------------------------------------------------------------------------
* Evaluation clock
*------------------------------------------------------------------------------
* clk is high while phi2 is low, so the latch evaluates from the fall of phi2.
xckp  clk  phi2 vdd  vdd sky130_fd_pr__pfet_01v8     w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2u: fast tail turn-on
xckn  clk  phi2 vss  vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1u: reset edge not critical

*------------------------------------------------------------------------------
* StrongARM latch
*------------------------------------------------------------------------------
xtail tail clk  vss  vss sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=4 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2u: sub-ns decision at ss; nf=4, a finger in each quarter of the pair

* input pair
xinp  dp   inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  nf=4 ad=2.32  as=2.32  pd=18.32 ps=18.32  $ 8u/0.5u: 3.9 mV pair sigma
xinn  dn   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  nf=4 ad=2.32  as=2.32  pd=18.32 ps=18.32  $ 8u/0.5u: 3.9 mV pair sigma

* cross-coupled pair
xlna  outa outb dp   vss sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=2 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2u: mismatch under input gain; nf=2, cross-quad
xlnb  outb outa dn   vss sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=2 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2u: mismatch under input gain; nf=2, cross-quad
xlpa  outa outb vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=2 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1u: regeneration, small output load; nf=2, cross-quad
xlpb  outb outa vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=2 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1u: regeneration, small output load; nf=2, cross-quad

* reset
xrsa  outa clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 0.5u: precharge well within phi2
xrsb  outb clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 0.5u: precharge well within phi2
xrpa  dp   clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 0.5u: clears pair drain memory
xrpb  dn   clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 0.5u: clears pair drain memory

*------------------------------------------------------------------------------
* Latch output inverters
*------------------------------------------------------------------------------
* Inverters keep the SR latch state off the StrongARM outputs. A NAND latch
* loaded them unequally by state and gave 2.9 mV of hysteresis.
xiap  seta outa vdd  vdd sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 0.5u: trip point below mid-rail
xian  seta outa vss  vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=2 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1u: trip point below mid-rail; nf=2, crossed rows
xibp  setb outb vdd  vdd sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 0.5u: trip point below mid-rail
xibn  setb outb vss  vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=2 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1u: trip point below mid-rail; nf=2, crossed rows

*------------------------------------------------------------------------------
* SR latch
*------------------------------------------------------------------------------
* NOR gates hold the decision while both set inputs rest low in reset.
xsap1 qa   setb vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1u: stacked pull-up
xsap2 q    qb   qa   vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1u: stacked pull-up
xsan1 q    setb vss  vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 0.5u: reset pull-down
xsan2 q    qb   vss  vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 0.5u: holding only
xsbp1 qc   seta vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1u: stacked pull-up
xsbp2 qb   q    qc   vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1u: stacked pull-up
xsbn1 qb   seta vss  vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 0.5u: set pull-down
xsbn2 qb   q    vss  vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 0.5u: holding only

*------------------------------------------------------------------------------
* Output buffers
*------------------------------------------------------------------------------
* Two stages on each side, so bitb falls before bit rises and the reverse.
xbap  bitn q    vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1u: drives one output stage
xban  bitn q    vss  vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 0.5u: drives one output stage
xbbp  bitbn qb   vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1u: drives one output stage
xbbn  bitbn qb   vss  vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 0.5u: drives one output stage
xbtp  bit  bitn vdd  vdd sky130_fd_pr__pfet_01v8     w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2u: 40 fF of DAC gates
xbtn  bit  bitn vss  vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1u: 40 fF of DAC gates
xbcp  bitb bitbn vdd  vdd sky130_fd_pr__pfet_01v8     w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2u: 40 fF of DAC gates
xbcn  bitb bitbn vss  vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1u: 40 fF of DAC gates
xdop  dout bitn vdd  vdd sky130_fd_pr__pfet_01v8     w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2u: pin and wire load
xdon  dout bitn vss  vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1u: pin and wire load

.ends comparator
