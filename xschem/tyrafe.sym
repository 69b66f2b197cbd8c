v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -40 -140 -40 -120 {}
L 4 -40 120 -40 140 {}
L 4 40 -140 40 -120 {}
L 4 40 120 40 140 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 0 120 0 {}
L 4 -20 -40 -20 40 {}
L 4 -20 -40 40 0 {}
L 4 -20 40 40 0 {}
L 4 -14 -20 -6 -20 {}
L 4 -10 -24 -10 -16 {}
L 4 -14 20 -6 20 {}
B 5 -42.5 -142.5 -37.5 -137.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -42.5 137.5 -37.5 142.5 {name=vss dir=inout sim_pinnumber=2}
B 5 37.5 -142.5 42.5 -137.5 {name=vddo dir=inout sim_pinnumber=3}
B 5 37.5 137.5 42.5 142.5 {name=vsso dir=inout sim_pinnumber=4}
B 5 -122.5 -82.5 -117.5 -77.5 {name=inp dir=in sim_pinnumber=5}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vref dir=in sim_pinnumber=6}
B 5 -122.5 -22.5 -117.5 -17.5 {name=iref dir=in sim_pinnumber=7}
B 5 -122.5 37.5 -117.5 42.5 {name=range dir=in sim_pinnumber=8}
B 5 -122.5 57.5 -117.5 62.5 {name=pd dir=in sim_pinnumber=9}
B 5 -122.5 77.5 -117.5 82.5 {name=chop dir=in sim_pinnumber=10}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out sim_pinnumber=11}
T {@symname} 0 64 0 0 0.3 0.3 {hcenter=true}
T {@name} 60 -160 0 0 0.25 0.25 {}
T {vdd} -44 -116 0 0 0.2 0.2 {}
T {vss} -44 104 0 0 0.2 0.2 {}
T {vddo} 36 -116 0 0 0.2 0.2 {}
T {vsso} 36 104 0 0 0.2 0.2 {}
T {inp} -95 -86 0 0 0.2 0.2 {}
T {vref} -95 -66 0 0 0.2 0.2 {}
T {iref} -95 -26 0 0 0.2 0.2 {}
T {range} -95 34 0 0 0.2 0.2 {}
T {pd} -95 54 0 0 0.2 0.2 {}
T {chop} -95 74 0 0 0.2 0.2 {}
T {out} 95 -6 0 1 0.2 0.2 {}
