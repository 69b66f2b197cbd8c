* TYRAFE 1 V step settling, gain-5 range
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp
.param chop=0

vsupply supply 0 {vdd}
vstim stim bridge_mid pwl(0 -0.1 40u -0.1 40.01u 0.1 80u 0.1 80.01u -0.1)
vrange range_level 0 0
vpd pd_level 0 pwl(0 1 2u 1 2.01u 0)
vchop chop_level 0 {chop}
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe

.control
set num_threads=1
tran 10n 120u

* Rising step: final value, last exit from the 1 mV band, overshoot and last peak
meas tran rise_final find v(out) at=79.9u
let rise_error = abs(v(out) - rise_final)
meas tran rise_exit when rise_error=1m cross=last from=40u to=79.9u
meas tran rise_max max v(out) from=40u to=79.9u
let rise_settling_us = 1e6 * (rise_exit - 40u)
let rise_overshoot_mv = 1000 * (rise_max - rise_final)
let rise_peak_start = rise_exit - 1u
meas tran rise_last_peak max rise_error from=$&rise_peak_start to=$&rise_exit

* Falling step
meas tran fall_final find v(out) at=119.9u
let fall_error = abs(v(out) - fall_final)
meas tran fall_exit when fall_error=1m cross=last from=80u to=119.9u
meas tran fall_min min v(out) from=80u to=119.9u
let fall_settling_us = 1e6 * (fall_exit - 80u)
let fall_overshoot_mv = 1000 * (fall_final - fall_min)
let fall_peak_start = fall_exit - 1u
meas tran fall_last_peak max fall_error from=$&fall_peak_start to=$&fall_exit

* Report both edges
let rise_last_peak_mv = 1000 * rise_last_peak
let fall_last_peak_mv = 1000 * fall_last_peak
print rise_overshoot_mv rise_last_peak_mv fall_overshoot_mv fall_last_peak_mv
let settling_us = rise_settling_us
print settling_us
let settling_us = fall_settling_us
print settling_us
.endc
.end
