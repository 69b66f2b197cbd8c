* TYRAFE range change settling
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp

* Fixed input 50 mV above the bridge, RANGE up at 40 us and down at 100 us
vsupply supply 0 {vdd}
vstim stim bridge_mid dc 50m
vrange range_level 0 pwl(0 0 40u 0 40.01u 1 100u 1 100.01u 0)
vpd pd_level 0 pwl(0 1 2u 1 2.01u 0)
vchop chop_level 0 0
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe

.control
set num_threads=1
tran 10n 160u

* Settle gain 5 to 20 within 0.1% of the final value
meas tran up_final find v(out) at=99.9u
let up_error = abs(v(out) - up_final)
let up_band = 1m * abs(up_final)
meas tran up_exit when up_error=up_band cross=last from=40u to=99.9u
let up_settling_us = 1e6 * (up_exit - 40u)
let up_discard_conversions = ceil(up_settling_us / 20)

* Settle gain 20 to 5
meas tran down_final find v(out) at=159.9u
let down_error = abs(v(out) - down_final)
let down_band = 1m * abs(down_final)
meas tran down_exit when down_error=down_band cross=last from=100u to=159.9u
let down_settling_us = 1e6 * (down_exit - 100u)
let down_discard_conversions = ceil(down_settling_us / 20)
print up_settling_us up_discard_conversions down_settling_us down_discard_conversions

* Write OUT and RANGE for the plot
set wr_singlescale
set wr_vecnames
wrdata range_out.txt v(out) v(range)
.endc
.end
