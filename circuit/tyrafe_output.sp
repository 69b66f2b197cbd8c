* TYRAFE class-AB output stage

.subckt tyrafe_output vdd vss vddo vsso fa fb gp gn iabp iabn pd pdb out

* NMOS translinear loop, l=0.7 and 6 um fingers throughout
* Scaled by finger count only, so that corner and temperature shifts cancel around the loop.
* The stack top (iabn) is the common gate of the class-AB and floating-source devices.
* lower stack diode, 1 uA, three fingers against the output device's 20
xnstack1 nstack nstack vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.7 nf=3
+ ad=3.48 as=3.48 pd=25.16 ps=25.16
* upper stack diode, body effect matches the class-AB device whose source sits on gn
xnstack2 iabn iabn nstack vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.7 nf=3
+ ad=3.48 as=3.48 pd=25.16 ps=25.16
* class-AB control, 1 uA at idle, half of the 2 uA right branch, stack density
xnclass gp iabn gn vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.7 nf=3
+ ad=3.48 as=3.48 pd=25.16 ps=25.16
* floating source, copy of the class-AB device for the left branch
xnfloat fa iabn fb vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.7 nf=3
+ ad=3.48 as=3.48 pd=25.16 ps=25.16
* output NMOS, 20 fingers against 3 in the stack: 6.7 times 1 uA, raised to about 10 uA idle by the
* drain-induced barrier lowering at 1.65 V against the diode's 0.7 V; W/L 171 stays saturated near 0.2 V at 164 uA
xnout out gn vsso vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.7 nf=20
+ ad=17.4 as=19.14 pd=125.8 ps=138.38

* PMOS translinear loop, l=0.7 and 6 um fingers throughout
* upper stack diode, 1 uA, six fingers against the output device's 40
xpstack1 pstack pstack vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.7 nf=6
+ ad=5.22 as=6.96 pd=37.74 ps=50.32
* lower stack diode, body effect matches the class-AB device whose source sits on gp
xpstack2 iabp iabp pstack vdd sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.7 nf=6
+ ad=5.22 as=6.96 pd=37.74 ps=50.32
* class-AB control, 1 uA at idle
xpclass gn iabp gp vdd sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.7 nf=6
+ ad=5.22 as=6.96 pd=37.74 ps=50.32
* floating source, copy of the class-AB device for the left branch
xpfloat fb iabp fa vdd sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.7 nf=6
+ ad=5.22 as=6.96 pd=37.74 ps=50.32
* output PMOS in its own well on vddo, 40 fingers against 6 in the stack: about 10 uA idle, W/L 343 for 164 uA near 0.2 V
xpout out gp vddo vddo sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.7 nf=40
+ ad=34.8 as=36.54 pd=251.6 ps=264.18

* Miller compensation on gp, top plates on the gate side
* Four 18.5 um units make 1369 um2 (about 2.7 pF), because the kit's MIM generator stops at 30 um.
* This size lets the gain-20 range settle within 30 us of a CHOP toggle at ff, 105 C with high MIM capacitance.
* With 2.7 pF on gn too, the 45 uS pair gives about 1.3 MHz GBW.
xcmp1 gp out sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcmp2 gp out sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcmp3 gp out sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcmp4 gp out sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* Miller compensation on gn
* The bottom plates sit on out, where their substrate capacitance does no harm.
xcmn1 gn out sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcmn2 gn out sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcmn3 gn out sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcmn4 gn out sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* Power-down switches
* minimum length, only leakage to hold gp at vdd
xpdp gp pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum length, only leakage to hold gn at vss
xpdn gn pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tyrafe_output
