* Noise-sum case netlist, one block as a schematic and one as an extraction

.subckt chopper vdd vss inp inn chop chopb gatea gateb foldl psourcel
* On pair, a transmission gate and a lone NMOS, sized like CH1 but not simulated
xsan inp chopb gatea vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.55 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xsap inp chop gatea vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.55 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsbn gateb chopb inn vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.55 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Off crossed switch, as on
xscn inp chop gateb vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.55 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Fold switch, sized like CH2
xsfl foldl chop psourcel vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Pair unit on gatea, a device that is no switch
xunit foldl gatea vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=3.5 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
.ends chopper

.subckt gate vdd vss inn range vref
* Range gate fingers as Magic extracts them, drain and source in either order
X0 tap range inn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.55
X1 inn range tap vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.55
X2 tap vref vss sky130_fd_pr__res_high_po_2p85 l=86.54
C0 inn vss 1.2f
.ends gate
