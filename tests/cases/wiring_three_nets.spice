* three nets and a device, written for the wiring helper's tests
.subckt block a b c vss
X0 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4
+ as=1 ps=4 w=1 l=1
Cw0 a b 2e-15
Cw1 b a 1e-15
Cw2 a c 5e-15
Cw3 b vss 4.5e-15
.ends block
