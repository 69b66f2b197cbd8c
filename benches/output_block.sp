* tyrafe_output drive, swing and transfer against output level
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe_bias.sp
.include $ROOT/circuit/tyrafe_input.sp
.include $ROOT/circuit/tyrafe_output.sp

vsupply supply 0 {vdd}
vstim stim bridge_mid dc 0 ac 0
vrange range_level 0 0
vpd pd_level 0 0
vchop chop_level 0 0
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out_pin tyrafe_testbed

* Channel without its feedback network
xbias vdd vss iref pd pdb ntail ncas pfold pcas iabp iabn tyrafe_bias
xinput vdd vss inp inn chop ntail ncas pfold pcas fa fb gp gn tyrafe_input
xoutput vdd vss vddo vsso fa fb gp gn iabp iabn pd pdb out tyrafe_output

* Hold out 200 mV from a rail, inn on vref
* The ADC fixture stays on its own pin, so vforce carries only what the stage drives.
vforce force 0 dc 0.2
rforce out force 1m
rinn inn vref 1m
rpin out_pin 0 1g

* Bench switches for the level runs, open until altered
* rjoin puts the ADC on out. rservo closes the loop at DC through the choke, so that out
* settles vshift above the pair's input, while cservo holds inn on vref at AC.
* rgp and rgn hold the gates at their idle levels for the Miller run.
rjoin out out_pin 1e15
vshift out shifted dc 0
lservo shifted servo 1e9
rservo servo inn 1e15
cservo inn vref 1
iinject 0 out dc 0 ac 0
vgp gp_hold 0 dc 0 ac 0
rgp gp gp_hold 1e15
vgn gn_hold 0 dc 0 ac 0
rgn gn gn_hold 1e15

.control
set num_threads=1

* Sink at 200 mV, the pair driven 50 mV low
alter vstim dc = -0.05
op
let drive_ua = -1e6 * i(vforce)
let gn_sink_v = v(gn)
let drive_gate_v = (v(gp) + v(gn)) / 2
print gn_sink_v drive_gate_v
print drive_ua

* Source at 200 mV from the supply, the pair driven 50 mV high
let top = v(supply) - 0.2
alter vforce dc = $&top
alter vstim dc = 0.05
op
let drive_ua = 1e6 * i(vforce)
let gp_source_v = v(gp)
let drive_gate_v = (v(gp) + v(gn)) / 2
print gp_source_v drive_gate_v
print drive_ua

* Swing of the open stage into the ADC load, overdriven both ways
alter rforce = 1e15
alter rjoin = 1m
alter vstim dc = -0.05
op
let swing_low_v = v(out)
print swing_low_v
alter vstim dc = 0.05
op
let swing_high_v = v(out)
print swing_high_v

* Close the servo and step out across the range
* At each level the gates' mean and the load current give the stage's transfer, an AC run
* from the pair its incremental gain, and a current into out its output resistance.
alter rinn = 1e15
alter rservo = 1m
alter vstim dc = 0
let span = v(supply) / 2 - 0.2
set span_value = $&span
foreach fraction -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1
  let shift = $fraction * $span_value
  alter vshift dc = $&shift
  op
  let level_v = v(out)
  let gate_v = (v(gp) + v(gn)) / 2
  let load_ua = 1e6 * (v(out) - v(supply) / 2) / 1e4
  let output_pair_ua = 1e6 * (i(v.xbed.vvddo) + i(v.xbed.vvsso)) / 2
  let core_ua = 1e6 * i(v.xbed.vvdd)
  print level_v gate_v load_ua output_pair_ua core_ua
  alter vstim acmag = 1
  ac lin 1 0.1 0.1
  let stage_gain = real(v(out) / ((v(gp) + v(gn)) / 2))
  print stage_gain
  alter vstim acmag = 0
  alter iinject acmag = 1
  ac lin 1 0.1 0.1
  let output_ohm = real(v(out))
  print output_ohm
  alter iinject acmag = 0
end

* Hold the gates and out at idle and drive both gates at 100 kHz
* Out's current is the Miller charge and gm2, the gates' current the Miller and gate charge.
alter vshift dc = 0
op
let idle_out = v(out)
let idle_gp = v(gp)
let idle_gn = v(gn)
alter vforce dc = $&idle_out
alter vgp dc = $&idle_gp
alter vgn dc = $&idle_gn
alter rforce = 1m
alter rgp = 1m
alter rgn = 1m
alter vgp acmag = 1
alter vgn acmag = 1
ac lin 1 100k 100k
let omega = 2 * pi * 1e5
let miller_f = imag(i(vforce)) / omega
let gate_f = -imag(i(vgp) + i(vgn)) / omega
let idle_gm2_s = -real(i(vforce))
print miller_f gate_f idle_gm2_s
.endc
.end
