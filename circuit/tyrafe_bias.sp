* TYRAFE bias distribution

.subckt tyrafe_bias vdd vss iref pd pdb ntail ncas pfold pcas iabp iabn

* Decode power-down
* small inverter, it drives only switch gates in tyrafe_output
xinverter_n pdb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinverter_p pdb pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drop the reference down the string
* The 1 uA from iref runs down nine 30 kohm units into ntail, and ncas is tapped one unit below iref.
* The 0.24 V between ncas and ntail puts the summing-mirror drains near 0.27 V at every corner.
* Units of 0.35 um width and 29 um length keep the 30 kohm of the 2.85 um units in about a seventieth
* of their body area. The level shift stays a resistor, because a diode-derived cascode bias leaves
* no drain margin at ss.
xstring_n1 iref ncas vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_n2 ncas ncas_1 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_n3 ncas_1 ncas_2 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_n4 ncas_2 ncas_3 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_n5 ncas_3 ncas_4 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_n6 ncas_4 ncas_5 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_n7 ncas_5 ncas_6 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_n8 ncas_6 ncas_7 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_n9 ncas_7 ntail vss sky130_fd_pr__res_high_po_0p35 l=29

* Mirror the reference
* one NU, the unit finger of the input-pair tail
xreference reference_drain ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* wide cascode at 1 uA holds every NU drain near 0.3 V, 0.1 V above its Vdsat
xreference_cascode ntail ncas reference_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Generate pfold and pcas
* one finger of the fold source
xfold_source fold_drain pfold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two fingers of the fold cascode, near its current density
* Length 3 keeps clear of the substrate current that l=2 PMOS devices show at -40 C with a large Vsd.
xfold_cascode pfold pcas fold_drain vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Eleven units (0.33 V) between pfold and pcas hold the fold sources at about 0.42 V source-drain.
xstring_p1 pfold pfold_1 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_p2 pfold_1 pfold_2 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_p3 pfold_2 pfold_3 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_p4 pfold_3 pfold_4 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_p5 pfold_4 pfold_5 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_p6 pfold_5 pfold_6 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_p7 pfold_6 pfold_7 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_p8 pfold_7 pfold_8 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_p9 pfold_8 pfold_9 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_p10 pfold_9 pfold_10 vss sky130_fd_pr__res_high_po_0p35 l=29
xstring_p11 pfold_10 pcas vss sky130_fd_pr__res_high_po_0p35 l=29
* same cascode as the reference
xsink_cascode pcas ncas sink_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* one NU
xsink sink_drain ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Source iabn
* same pair as the fold replica
xiabn_source iabn_drain pfold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiabn_cascode iabn pcas iabn_drain vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Sink iabp
* same pair as the reference, saturated down to about 0.4 V on iabp
xiabp_cascode iabp ncas iabp_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xiabp_sink iabp_drain ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Pull every gate to its off rail
* Small long switches keep their leakage off the 1 uA reference.
* iabp and iabn are clamped too, because the class-AB pair would otherwise keep conducting from gp
* to gn through the output stage's own power-down switches.
* The ncas switch is wider because it also sinks the reference current from iref, and it holds ncas within 2 mV of vss.
xoff_ncas ncas pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff_ntail ntail pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1.2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoff_pfold pfold pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1.2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoff_pcas pcas pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1.2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoff_iabp iabp pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1.2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoff_iabn iabn pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1.2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends tyrafe_bias
