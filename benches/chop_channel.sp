* TYRAFE chopped sequence through the clocked ADC
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp

* Power-up with PD high and PD release, then in each range two bridge levels, each converted
* once in each phase: convert, toggle CHOP as the next conversion starts, discard it, convert.
vsupply supply 0 pwl(0 0 10u {vdd})
vstim stim bridge_mid pwl(0 0 130u 0 130.01u 0.2 210u 0.2 210.01u 0 290u 0 290.01u 0.05)
vrange range_level 0 pwl(0 0 210u 0 210.01u 1)
vpd pd_level 0 pwl(0 1 25u 1 25.01u 0)
vchop chop_level 0 pwl(0 0 90u 0 90.01u 1 170u 1 170.01u 0 250u 0 250.01u 1 330u 1 330.01u 0)
vtrack track 0 pulse(1 0 9.99u 10n 10n 9.99u 20u)
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe

.control
set num_threads=1
tran 20n 372u
wrdata chop_channel_wave.txt v(chop) v(range) v(out) v(sample) v(inp)

* Read the ADC at the end of each kept track phase, and the pins there
let input = v(inp) - v(vref)
meas tran sample_5a_low find v(sample) at=89.98u
meas tran sample_5a_high find v(sample) at=129.98u
meas tran sample_5b_high find v(sample) at=169.98u
meas tran sample_5b_low find v(sample) at=209.98u
meas tran sample_20a_low find v(sample) at=249.98u
meas tran sample_20a_high find v(sample) at=289.98u
meas tran sample_20b_high find v(sample) at=329.98u
meas tran sample_20b_low find v(sample) at=369.98u
meas tran input_5a find input at=129.98u
meas tran input_5b find input at=209.98u
meas tran input_20a find input at=289.98u
meas tran input_20b find input at=369.98u
meas tran vref_5 find v(vref) at=129.98u
meas tran vref_20 find v(vref) at=289.98u
print sample_5a_low sample_5a_high sample_5b_high sample_5b_low
print sample_20a_low sample_20a_high sample_20b_high sample_20b_low

* Average each pair of phases
let average_5a = (sample_5a_low + sample_5a_high) / 2
let average_5b = (sample_5b_low + sample_5b_high) / 2
let average_20a = (sample_20a_low + sample_20a_high) / 2
let average_20b = (sample_20b_low + sample_20b_high) / 2

* Gain from the two averages, and offset at balance referred to the input by that gain
let gain_5 = (average_5b - average_5a) / (input_5b - input_5a)
let gain_20 = (average_20b - average_20a) / (input_20b - input_20a)
let offset_5_uv = 1e6 * ((average_5a - vref_5) / gain_5 - input_5a)
let offset_20_uv = 1e6 * ((average_20a - vref_20) / gain_20 - input_20a)
print offset_5_uv offset_20_uv
let chop_function_error_pct = 100 * (gain_5 / 5 - 1)
print chop_function_error_pct
let chop_function_error_pct = 100 * (gain_20 / 20 - 1)
print chop_function_error_pct
let chop_function_offset_uv = abs(offset_5_uv)
print chop_function_offset_uv
let chop_function_offset_uv = abs(offset_20_uv)
print chop_function_offset_uv
.endc
.end
