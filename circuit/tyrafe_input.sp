* TYRAFE folded-cascode input stage

.subckt tyrafe_input vdd vss inp inn ntail ncas pfold pcas fa fb gp gn

* Input pair, inp side into the right fold
* Four units a side for the common-centroid rows, 64 um2 a side for about 1.5 mV sigma.
* W/L 5.3 a side runs 3 uA at gm/Id near 15 (45 uS), in moderate inversion, so that gm stays low when cold.
xinp1 foldr inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xinp2 foldr inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xinp3 foldr inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xinp4 foldr inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78

* Input pair, inn side into the left fold
xinn1 foldl inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xinn2 foldl inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xinn3 foldl inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xinn4 foldl inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78

* Pair dummies, one at each end of both common-centroid rows
* Every terminal on vss, so they carry nothing and only keep the etch of the end units like the inner ones.
xdummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xdummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xdummy3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xdummy4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78

* Tail, six 1 uA units of the ntail diode
* No cascode: at the lowest input (1.24 V at ss, 3.0 V, -40 C) the tail has 0.19 V for a Vdsat of 0.14 V.
xtail tail ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 nf=6
+ ad=2.175 as=2.9 pd=16.74 ps=22.32

* Fold sources, five 1 uA units of the pfold diode
* Long and strongly inverted, so that their mismatch reaches the input at below 1 mV.
* l=8 is the edge of two model bins; the pfold diode in tyrafe_bias has the same length, so both land in one bin.
xfoldl foldl pfold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74
xfoldr foldr pfold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74

* PMOS cascodes, 2 uA each
* Length 3 keeps clear of the l=2 bin edge, where the PMOS model's substrate current at -40 C
* pulls gp down to about 50 Mohm once the output sources. pcas leaves 0.45 to 0.5 V across the fold sources.
xpcasl fa pcas foldl vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=3 nf=3
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
xpcasr gp pcas foldr vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=3 nf=3
+ ad=2.9 as=2.9 pd=21.16 ps=21.16

* NMOS cascodes, 2 uA each, W/L 5 like the PMOS cascodes and clear of the l=2 bin edge
* ncas leaves about 0.25 V on the mirror drains.
xncasl fb ncas mirl vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=3 nf=3
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
xncasr gn ncas mirr vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=3 nf=3
+ ad=2.9 as=2.9 pd=21.16 ps=21.16

* Summing mirror, diode on fb
* Sized to the output NMOS current density and finger width (2 uA in W/L 32 against 10 uA in W/L 171),
* so that fb follows gn within about 25 mV over corners. The 288 um2 keeps its offset near 0.5 mV.
xmirl mirl fb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=3 nf=16
+ ad=13.92 as=15.66 pd=100.64 ps=113.22
xmirr mirr fb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=3 nf=16
+ ad=13.92 as=15.66 pd=100.64 ps=113.22

.ends tyrafe_input
