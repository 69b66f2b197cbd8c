* TYRAFE 1 V step settling, gain-20 range
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp

* Input steps of 50 mV at 40 us and 100 us, so that OUT moves 1 V about VREF
vsupply supply 0 {vdd}
vstim stim bridge_mid pwl(0 -25m 40u -25m 40.01u 25m 100u 25m 100.01u -25m)
vrange range_level 0 1
vpd pd_level 0 pwl(0 1 2u 1 2.01u 0)
vchop chop_level 0 0
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe

.control
set num_threads=1
tran 10n 160u

* Settle the rising step to 1 mV
meas tran rise_start find v(out) at=39.9u
meas tran rise_final find v(out) at=99.9u
let rise_error = abs(v(out) - rise_final)
meas tran rise_exit when rise_error=1m cross=last from=40u to=99.9u
let rise_step_v = rise_final - rise_start
let rise_settling_us = 1e6 * (rise_exit - 40u)

* Settle the falling step to 1 mV
meas tran fall_final find v(out) at=159.9u
let fall_error = abs(v(out) - fall_final)
meas tran fall_exit when fall_error=1m cross=last from=100u to=159.9u
let fall_settling_us = 1e6 * (fall_exit - 100u)

* Count the conversions to discard at a 20 us period
let settling_us = max(rise_settling_us, fall_settling_us)
let discard_conversions = ceil(settling_us / 20)
print rise_step_v rise_settling_us fall_settling_us settling_us discard_conversions

* Write OUT for the plot
set wr_singlescale
set wr_vecnames
wrdata step_out.txt v(out)
.endc
.end
