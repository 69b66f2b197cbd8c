* tyrafe_output drive 200 mV from each rail
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe_bias.sp
.include $ROOT/circuit/tyrafe_input.sp
.include $ROOT/circuit/tyrafe_output.sp

vsupply supply 0 {vdd}
vstim stim bridge_mid dc 0
vrange range_level 0 0
vpd pd_level 0 0
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level track sample
+ vdd vss vddo vsso inp vref iref range pd out_pin tyrafe_testbed

* Channel without its feedback network, inn on vref
xbias vdd vss iref pd pdb ntail ncas pfold pcas iabp iabn tyrafe_bias
xinput vdd vss inp vref ntail ncas pfold pcas fa fb gp gn tyrafe_input
xoutput vdd vss vddo vsso fa fb gp gn iabp iabn pd pdb out tyrafe_output

* Hold out 200 mV from a rail
* The ADC fixture stays on its own pin, so vforce carries only what the stage drives.
vforce out 0 dc 0.2
rpin out_pin 0 1g

.control
set num_threads=1

* Sink at 200 mV, the pair driven 50 mV low
alter vstim dc = -0.05
op
let drive_ua = -1e6 * i(vforce)
let gn_sink_v = v(gn)
print gn_sink_v
print drive_ua

* Source at 200 mV from the supply, the pair driven 50 mV high
let top = vdd - 0.2
alter vforce dc = $&top
alter vstim dc = 0.05
op
let drive_ua = 1e6 * i(vforce)
let gp_source_v = v(gp)
print gp_source_v
print drive_ua
.endc
.end
