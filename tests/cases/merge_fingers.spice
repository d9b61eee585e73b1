* Fingers and MIM units as Magic writes them, for the merge: four fingers of
* one device with drain and source alternating, a fifth of another width,
* three units on one pair of plates and one with its plates the other way.
.subckt pair a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=4 l=1
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=20 as=1 ps=10 w=4 l=1
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=4 l=1
X3 b g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=20 as=3 ps=30 w=4 l=1
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=2 l=1
X5 a b sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X6 a b sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X7 a b sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X8 b a sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
C0 a b 1.5e-15
.ends pair
