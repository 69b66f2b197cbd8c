* TYRAFE wake-up from power-down
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp

* Gain-20 range, fixed input 50 mV above the bridge, PD released at 50 us
* The operating point is solved with PD high, so every node starts where a long power-down leaves it.
vsupply supply 0 {vdd}
vstim stim bridge_mid dc 50m
vrange range_level 0 1
vpd pd_level 0 pwl(0 1 50u 1 50.01u 0)
vchop chop_level 0 0
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe

.control
set num_threads=1
tran 10n 150u

* Time PD fall to OUT within 0.1% of its final value
meas tran wake_final find v(out) at=149.9u
let wake_error = abs(v(out) - wake_final)
let wake_band = 1m * abs(wake_final)
meas tran wake_exit when wake_error=wake_band cross=last from=50u to=149.9u
let wake_us = 1e6 * (wake_exit - 50u)
let wake_discard_conversions = ceil(wake_us / 20)
print wake_us wake_discard_conversions

* Write OUT and PD for the plot
set wr_singlescale
set wr_vecnames
wrdata wake_out.txt v(out) v(pd)
.endc
.end
