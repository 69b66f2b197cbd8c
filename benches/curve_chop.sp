* TYRAFE chopped reading through the clocked ADC, gain-20 range
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp

* A 9 mV source in series with INP flips with CHOP, as a 9 mV chopped offset would. The bridge
* reads 0 mV, then 5 mV, each converted once in each phase: convert, toggle CHOP as the next
* conversion starts, discard it, convert.
vsupply supply 0 pwl(0 0 10u {vdd})
vstim stim bridge_mid pwl(0 -9m 90u -9m 90.01u 9m 130u 9m 130.01u 14m 170u 14m 170.01u -4m)
vrange range_level 0 1
vpd pd_level 0 pwl(0 1 25u 1 25.01u 0)
vchop chop_level 0 pwl(0 0 90u 0 90.01u 1 170u 1 170.01u 0)
vtrack track 0 pulse(1 0 9.99u 10n 10n 9.99u 20u)
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe

.control
set num_threads=1
tran 20n 212u
let out_mv = 1000 * (v(out) - v(vref))
let sample_mv = 1000 * (v(sample) - v(vref))
let chop_v = v(chop)
set wr_singlescale
set wr_vecnames
wrdata chop_wave.txt chop_v out_mv sample_mv

* Read the ADC at the end of each kept track phase, against VREF
meas tran vref_level find v(vref) at=89.98u
meas tran zero_low find v(sample) at=89.98u
meas tran zero_high find v(sample) at=129.98u
meas tran five_high find v(sample) at=169.98u
meas tran five_low find v(sample) at=209.98u

* Refer each phase and each average to the input
let zero_low_mv = 1000 * (zero_low - vref_level) / 20
let zero_high_mv = 1000 * (zero_high - vref_level) / 20
let five_low_mv = 1000 * (five_low - vref_level) / 20
let five_high_mv = 1000 * (five_high - vref_level) / 20
let zero_average_uv = 1000 * (zero_low_mv + zero_high_mv) / 2
let five_average_mv = (five_low_mv + five_high_mv) / 2
print zero_low_mv zero_high_mv zero_average_uv
print five_low_mv five_high_mv five_average_mv
.endc
.end
