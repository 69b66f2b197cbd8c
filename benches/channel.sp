* TYRAFE whole channel through the clocked ADC
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp

* Power-up with PD high, PD release, two bridge levels at gain 5, RANGE rise, two levels at gain 20
vsupply supply 0 pwl(0 0 10u {vdd})
vstim stim bridge_mid pwl(0 -0.2 100u -0.2 100.01u 0.2 160u 0.2 160.01u -0.05 220u -0.05 220.01u 0.05)
vrange range_level 0 pwl(0 0 160u 0 160.01u 1)
vpd pd_level 0 pwl(0 1 25u 1 25.01u 0)
vchop chop_level 0 0
vtrack track 0 pulse(1 0 9.99u 10n 10n 9.99u 20u)
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe

.control
set num_threads=1
tran 20n 272u
wrdata channel_wave.txt v(supply) v(pd) v(range) v(out) v(sample) v(inp)

* Read the ADC at the end of each track phase
let input = v(inp) - v(vref)
meas tran sample_5a find v(sample) at=89.98u
meas tran sample_5b find v(sample) at=149.98u
meas tran sample_20a find v(sample) at=209.98u
meas tran sample_20b find v(sample) at=269.98u
meas tran input_5a find input at=89.98u
meas tran input_5b find input at=149.98u
meas tran input_20a find input at=209.98u
meas tran input_20b find input at=269.98u
print sample_5a sample_5b sample_20a sample_20b

* Gain error of each range from its two samples
let function_error_pct = 100 * ((sample_5b - sample_5a) / (input_5b - input_5a) / 5 - 1)
print function_error_pct
let function_error_pct = 100 * ((sample_20b - sample_20a) / (input_20b - input_20a) / 20 - 1)
print function_error_pct
.endc
.end
