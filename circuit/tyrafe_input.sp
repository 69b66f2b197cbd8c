* TYRAFE folded-cascode input stage

.subckt tyrafe_input vdd vss inp inn chop ntail ncas pfold pcas fa fb gp gn

* Decode chop
* Long channels keep the leakage low, because chop is static between conversions.
xchopn chopb chop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xchopp chopb chop vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Input chopper, inp to gatea and inn to gateb with chop low, crossed with chop high
* Transmission gates, because inp and inn sit near mid-rail, where the NMOS alone is near threshold
* at ss, 3.0 V, -40 C. A quarter of the range gate's N 24 and P 48: under 2 kohm over the input range,
* and about 10 fF more on inn. Length 0.55 stays clear of the 0.5 bin edge. Drains face inp and inn.
xch1an inp chopb gatea vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.55 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xch1ap inp chop gatea vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.55 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xch1bn inn chopb gateb vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.55 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xch1bp inn chop gateb vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.55 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xch1cn inp chop gateb vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.55 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xch1cp inp chopb gateb vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.55 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xch1dn inn chop gatea vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.55 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xch1dp inn chopb gatea vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.55 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Input pair, A side (gatea) into the right fold
* Four units a side for the common-centroid rows, 64 um2 a side for about 1.5 mV sigma.
* W/L 5.3 a side runs 3 uA at gm/Id near 15 (45 uS), in moderate inversion, so that gm stays low when cold.
xinp1 foldr gatea tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xinp2 foldr gatea tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xinp3 foldr gatea tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xinp4 foldr gatea tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78

* Input pair, B side (gateb) into the left fold
xinn1 foldl gateb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xinn2 foldl gateb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xinn3 foldl gateb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78
xinn4 foldl gateb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1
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
xpcasl pdrainl pcas foldl vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=3 nf=3
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
xpcasr pdrainr pcas foldr vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=3 nf=3
+ ad=2.9 as=2.9 pd=21.16 ps=21.16

* Cascode chopper, pdrainl to fa and pdrainr to gp with chop low, crossed with chop high
* With the input chopper it keeps the signal's polarity and swaps the offset of the pair, the fold
* sources and the PMOS cascodes. At the cascodes' sources it left their mismatch unchopped, about
* 16 uV at the input per mV at ff, 105 C. Each switch is in series with a cascode's 2 uA, so its
* resistance, 2.9 kohm at tt and 4.6 kohm at ss, 3.0 V, -40 C, takes under 10 mV of the cascode's
* drain margin.
xch2al pdrainl chop fa vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch2ar pdrainr chop gp vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch2bl pdrainl chopb gp vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch2br pdrainr chopb fa vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes, 2 uA each, W/L 5 like the PMOS cascodes and clear of the l=2 bin edge
* ncas leaves about 0.25 V on the mirror drains.
xncasl ndrainl ncas mirl vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=3 nf=3
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
xncasr ndrainr ncas mirr vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=3 nf=3
+ ad=2.9 as=2.9 pd=21.16 ps=21.16

* Mirror chopper, ndrainl to fb and ndrainr to gn with chop low, crossed with chop high
* It swaps which mirror device and cascode form the diode, so the mismatch of both changes sign.
* In series with 2 uA, like the cascode chopper. W/L 4 gives about 1.5 kohm at every corner.
xch3al ndrainl chopb fb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch3ar ndrainr chopb gn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch3bl ndrainl chop gn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch3br ndrainr chop fb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Summing mirror, diode on fb
* Sized to the output NMOS current density (2 uA in W/L 32 against 10 uA in W/L 171),
* so that fb follows gn within about 25 mV over corners. The 288 um2 keeps its offset near 0.5 mV.
* Eight fingers of 12 um a side keep few finger ends, whose field poly reads as wiring on fb.
* They fall in the 8 to 20 um width bin, above the output NMOS's 6 um fingers, and fb still tracks gn.
xmirl mirl fb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=3 nf=8
+ ad=13.92 as=17.4 pd=98.32 ps=122.9
xmirr mirr fb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=3 nf=8
+ ad=13.92 as=17.4 pd=98.32 ps=122.9

.ends tyrafe_input
