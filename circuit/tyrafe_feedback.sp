* TYRAFE feedback network

.subckt tyrafe_feedback vdd vss out vref inn range

* String of 20 units, out to vref
* A unit is w 2.85 l 86.54, which gives 10.0 kohm at tt with the model's head resistance.
* Every unit has r0 towards out, so the head resistance divides like the body.
* Node tapN sits N units above vref.
xunit20 out tap19 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit19 tap19 tap18 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit18 tap18 tap17 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit17 tap17 tap16 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit16 tap16 tap15 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit15 tap15 tap14 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit14 tap14 tap13 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit13 tap13 tap12 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit12 tap12 tap11 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit11 tap11 tap10 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit10 tap10 tap9 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit9 tap9 tap8 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit8 tap8 tap7 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit7 tap7 tap6 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit6 tap6 tap5 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit5 tap5 tap4 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit4 tap4 tap3 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit3 tap3 tap2 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit2 tap2 tap1 vss sky130_fd_pr__res_high_po_2p85 l=86.54
xunit1 tap1 vref vss sky130_fd_pr__res_high_po_2p85 l=86.54

* End dummies
* Tie both terminals of each dummy to vss, so that it carries no current and loads neither out nor vref.
xdummy_top vss vss vss sky130_fd_pr__res_high_po_2p85 l=86.54
xdummy_bottom vss vss vss sky130_fd_pr__res_high_po_2p85 l=86.54

* Range decoder
* Long channels keep the leakage low, because range is static.
xinvn rangeb range vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xinvp rangeb range vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Gain-20 gate, on with range high
* At ss, 3.0 V, -40 C both devices sit near threshold with inn at mid-rail.
* N 24 and P 48 keep the gate below 500 ohm there, under 5% of the tap's noise power,
* and the wide PMOS keeps it below 750 ohm over the gain-5 swing of inn.
* Length 0.55 stays clear of the 0.5 bin edge. The drain, with the fewer diffusions, faces inn.
xtap1n inn range tap1 vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.55 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xtap1p inn rangeb tap1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.55 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* Gain-5 gate, on with range low
* Sized as the gain-20 gate, so that both ranges see one on-resistance.
xtap4n inn rangeb tap4 vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.55 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xtap4p inn range tap4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.55 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

.ends tyrafe_feedback
