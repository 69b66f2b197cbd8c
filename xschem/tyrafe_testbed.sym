v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xbed"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=supply dir=in sim_pinnumber=1}
B 5 -102.5 -62.5 -97.5 -57.5 {name=bridge_mid dir=in sim_pinnumber=2}
B 5 -102.5 -42.5 -97.5 -37.5 {name=stim dir=in sim_pinnumber=3}
B 5 -102.5 -22.5 -97.5 -17.5 {name=range_level dir=in sim_pinnumber=4}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd_level dir=in sim_pinnumber=5}
B 5 -102.5 17.5 -97.5 22.5 {name=chop_level dir=in sim_pinnumber=6}
B 5 -102.5 37.5 -97.5 42.5 {name=track dir=in sim_pinnumber=7}
B 5 -102.5 57.5 -97.5 62.5 {name=sample dir=out sim_pinnumber=8}
B 5 97.5 -102.5 102.5 -97.5 {name=vdd dir=inout sim_pinnumber=9}
B 5 97.5 -82.5 102.5 -77.5 {name=vss dir=inout sim_pinnumber=10}
B 5 97.5 -62.5 102.5 -57.5 {name=vddo dir=inout sim_pinnumber=11}
B 5 97.5 -42.5 102.5 -37.5 {name=vsso dir=inout sim_pinnumber=12}
B 5 97.5 -22.5 102.5 -17.5 {name=inp dir=out sim_pinnumber=13}
B 5 97.5 -2.5 102.5 2.5 {name=vref dir=out sim_pinnumber=14}
B 5 97.5 17.5 102.5 22.5 {name=iref dir=out sim_pinnumber=15}
B 5 97.5 37.5 102.5 42.5 {name=range dir=out sim_pinnumber=16}
B 5 97.5 57.5 102.5 62.5 {name=pd dir=out sim_pinnumber=17}
B 5 97.5 77.5 102.5 82.5 {name=chop dir=out sim_pinnumber=18}
B 5 97.5 97.5 102.5 102.5 {name=out dir=in sim_pinnumber=19}
T {@symname} -80 -140 0 0 0.3 0.3 {}
T {@name} -80 124 0 0 0.25 0.25 {}
T {supply} -75 -84 0 0 0.2 0.2 {}
T {bridge_mid} -75 -64 0 0 0.2 0.2 {}
T {stim} -75 -44 0 0 0.2 0.2 {}
T {range_level} -75 -24 0 0 0.2 0.2 {}
T {pd_level} -75 -4 0 0 0.2 0.2 {}
T {chop_level} -75 16 0 0 0.2 0.2 {}
T {track} -75 36 0 0 0.2 0.2 {}
T {sample} -75 56 0 0 0.2 0.2 {}
T {vdd} 75 -104 0 1 0.2 0.2 {}
T {vss} 75 -84 0 1 0.2 0.2 {}
T {vddo} 75 -64 0 1 0.2 0.2 {}
T {vsso} 75 -44 0 1 0.2 0.2 {}
T {inp} 75 -24 0 1 0.2 0.2 {}
T {vref} 75 -4 0 1 0.2 0.2 {}
T {iref} 75 16 0 1 0.2 0.2 {}
T {range} 75 36 0 1 0.2 0.2 {}
T {pd} 75 56 0 1 0.2 0.2 {}
T {chop} 75 76 0 1 0.2 0.2 {}
T {out} 75 96 0 1 0.2 0.2 {}
