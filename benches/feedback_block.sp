* tyrafe_feedback tap ratio and string resistance, one range
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe_bias.sp
.include $ROOT/circuit/tyrafe_input.sp
.include $ROOT/circuit/tyrafe_output.sp
.include $ROOT/circuit/tyrafe_feedback.sp
.param gain=5
.param range_high={gain > 10 ? 1 : 0}
.csparam gain={gain}

vsupply supply 0 {vdd}
vstim stim bridge_mid dc 0
vrange range_level 0 {range_high}
vpd pd_level 0 0
vchop chop_level 0 0
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out_pin tyrafe_testbed

* Channel with out forced, so that inn carries only the pair's gate load
xbias vdd vss iref pd pdb ntail ncas pfold pcas iabp iabn tyrafe_bias
xinput vdd vss inp inn chop ntail ncas pfold pcas fa fb gp gn tyrafe_input
xoutput vdd vss vddo vsso fa fb gp gn iabp iabn pd pdb out_stage tyrafe_output
xfeedback vdd vss out vref inn range tyrafe_feedback
rstage out_stage out_pin 1
rpin out_pin 0 1g
vforce out 0 dc 0

.control
set num_threads=1

* Sweep out 1 V either side of vref
op
let low = v(vref) - 1
let high = v(vref) + 1
set out_low_v = $&low
set out_high_v = $&high
dc vforce $out_low_v $out_high_v 0.5
let last = length(v(out)) - 1
let tap = v(inn) - v(vref)
let output = v(out) - v(vref)

* Compare the slope with 1/gain
let tap_ratio = (tap[last] - tap[0]) / (output[last] - output[0])
let tap_ratio_error_pct = 100 * (tap_ratio * gain - 1)
print tap_ratio
print tap_ratio_error_pct

* Read the string's resistance from the current that vforce delivers
let string_kohm = 1e-3 * (output[last] - output[0]) / (i(vforce)[0] - i(vforce)[last])
print string_kohm
.endc
.end
