v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {TYRAFE testbench, gain 5 at tt} -420 -580 0 0 0.5 0.5 {}
T {Closed-loop gain error from the bridge sweep, output-stage idle current after the PD release} -420 -530 0 0 0.3 0.3 {}
N 360 -180 360 -140 {lab=vdd}
N 440 -180 440 -140 {lab=vddo}
N 360 140 360 180 {lab=vss}
N 440 140 440 180 {lab=vsso}
T {The DC sweep holds PD released through the DC value of vpd, while the transient starts in power-down and releases PD at 5 us.} -580 380 0 0 0.25 0.25 {}
C {xschem/tyrafe.sym} 400 0 0 0 {name=xdut}
C {xschem/tyrafe_testbed.sym} 0 0 0 0 {name=xbed}
C {lab_pin.sym} -100 -80 0 0 {name=p1 lab=supply}
C {lab_pin.sym} -100 -60 0 0 {name=p2 lab=bridge_mid}
C {lab_pin.sym} -100 -40 0 0 {name=p3 lab=stim}
C {lab_pin.sym} -100 -20 0 0 {name=p4 lab=range_level}
C {lab_pin.sym} -100 0 0 0 {name=p5 lab=pd_level}
C {lab_pin.sym} -100 20 0 0 {name=p6 lab=chop_level}
C {lab_pin.sym} -100 40 0 0 {name=p7 lab=track}
C {lab_pin.sym} -100 60 0 0 {name=p8 lab=sample}
C {lab_pin.sym} 100 -100 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 100 -80 0 1 {name=p10 lab=vss}
C {lab_pin.sym} 100 -60 0 1 {name=p11 lab=vddo}
C {lab_pin.sym} 100 -40 0 1 {name=p12 lab=vsso}
C {lab_pin.sym} 100 -20 0 1 {name=p13 lab=inp}
C {lab_pin.sym} 100 0 0 1 {name=p14 lab=vref}
C {lab_pin.sym} 100 20 0 1 {name=p15 lab=iref}
C {lab_pin.sym} 100 40 0 1 {name=p16 lab=range}
C {lab_pin.sym} 100 60 0 1 {name=p17 lab=pd}
C {lab_pin.sym} 100 80 0 1 {name=p18 lab=chop}
C {lab_pin.sym} 100 100 0 1 {name=p19 lab=out}
C {lab_pin.sym} 360 -180 0 0 {name=p20 lab=vdd}
C {lab_pin.sym} 440 -180 0 1 {name=p21 lab=vddo}
C {lab_pin.sym} 360 180 0 0 {name=p22 lab=vss}
C {lab_pin.sym} 440 180 0 1 {name=p23 lab=vsso}
C {lab_pin.sym} 280 -80 0 0 {name=p24 lab=inp}
C {lab_pin.sym} 280 -60 0 0 {name=p25 lab=vref}
C {lab_pin.sym} 280 -20 0 0 {name=p26 lab=iref}
C {lab_pin.sym} 280 40 0 0 {name=p27 lab=range}
C {lab_pin.sym} 280 60 0 0 {name=p28 lab=pd}
C {lab_pin.sym} 280 80 0 0 {name=p29 lab=chop}
C {lab_pin.sym} 520 0 0 1 {name=p30 lab=out}
C {vsource.sym} -560 300 0 0 {name=vsupply value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -560 270 0 0 {name=p31 lab=supply}
C {gnd.sym} -560 330 0 0 {name=l1 lab=0}
C {vsource.sym} -300 300 0 0 {name=vstim value="dc 0" savecurrent=false}
C {lab_pin.sym} -300 270 0 0 {name=p32 lab=stim}
C {lab_pin.sym} -300 330 0 0 {name=p33 lab=bridge_mid}
C {vsource.sym} -40 300 0 0 {name=vrange value="dc 0" savecurrent=false}
C {lab_pin.sym} -40 270 0 0 {name=p34 lab=range_level}
C {gnd.sym} -40 330 0 0 {name=l2 lab=0}
C {vsource.sym} 220 300 0 0 {name=vpd value="dc 0 pwl(0 1 5u 1 5.01u 0)" savecurrent=false}
C {lab_pin.sym} 220 270 0 0 {name=p35 lab=pd_level}
C {gnd.sym} 220 330 0 0 {name=l3 lab=0}
C {vsource.sym} 480 300 0 0 {name=vchop value="dc 0" savecurrent=false}
C {lab_pin.sym} 480 270 0 0 {name=p36 lab=chop_level}
C {gnd.sym} 480 330 0 0 {name=l4 lab=0}
C {vsource.sym} 740 300 0 0 {name=vtrack value="dc 1" savecurrent=false}
C {lab_pin.sym} 740 270 0 0 {name=p37 lab=track}
C {gnd.sym} 740 330 0 0 {name=l5 lab=0}
C {code_shown.sym} -420 -440 0 0 {name=MODELS
only_toplevel=true
format="tcleval(@value )"
value="* Paths are made absolute from this schematic's folder at netlisting, so the deck runs from any folder.
.lib $::PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include [file normalize [file dirname [xschem get schname]]/../benches/fixtures.sp]
.include [file normalize [file dirname [xschem get schname]]/../circuit/tyrafe_bias.sp]
.include [file normalize [file dirname [xschem get schname]]/../circuit/tyrafe_input.sp]
.include [file normalize [file dirname [xschem get schname]]/../circuit/tyrafe_output.sp]
.include [file normalize [file dirname [xschem get schname]]/../circuit/tyrafe_feedback.sp]
.include [file normalize [file dirname [xschem get schname]]/../circuit/tyrafe.sp]"}
C {code_shown.sym} 700 -300 0 0 {name=CONTROL
only_toplevel=true
value=".param vdd=3.3 gain=5
.param stim_low=\{(0.2 - vdd / 2) / gain\}
.param stim_high=\{(vdd - 0.2 - vdd / 2) / gain\}
.csparam gain=\{gain\}
.csparam stim_low=\{stim_low\}
.csparam stim_high=\{stim_high\}
.control
set num_threads=1

* Settle at idle after the power-down release
tran 50n 100u
meas tran vddo_a find i(v.xbed.vvddo) at=100u
meas tran vsso_a find i(v.xbed.vvsso) at=100u
let output_stage_ua = 1e6 * (vddo_a + vsso_a) / 2
print output_stage_ua

* Sweep the bridge between outputs 200 mV from each rail
let step = (stim_high - stim_low) / 4
dc vstim $&stim_low $&stim_high $&step
let last = length(v(out)) - 1
let input = v(inp) - v(vref)
let output = v(out) - v(vref)
let slope = (output[last] - output[0]) / (input[last] - input[0])
let gain_error_pct = 100 * (slope / gain - 1)
print gain_error_pct
.endc"}
