* TYRAFE chop toggle settling, gain-20 range
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp

* The 9 mV source flips with CHOP, as the largest untrimmed offset would
vsupply supply 0 {vdd}
vstim stim bridge_mid pwl(0 -9m 40u -9m 40.01u 9m 80u 9m 80.01u -9m)
vrange range_level 0 1
vpd pd_level 0 pwl(0 1 2u 1 2.01u 0)
vchop chop_level 0 pwl(0 0 40u 0 40.01u 1 80u 1 80.01u 0)
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe

.control
set num_threads=1
tran 10n 120u

* CHOP rising: final value, step and last exit from the 0.4 mV band
meas tran rise_start find v(out) at=39.9u
meas tran rise_final find v(out) at=79.9u
let rise_error = abs(v(out) - rise_final)
meas tran rise_exit when rise_error=0.4m cross=last from=40u to=79.9u
let rise_step_mv = 1000 * (rise_final - rise_start)
let rise_chop_us = 1e6 * (rise_exit - 40u)

* CHOP falling
meas tran fall_final find v(out) at=119.9u
let fall_error = abs(v(out) - fall_final)
meas tran fall_exit when fall_error=0.4m cross=last from=80u to=119.9u
let fall_step_mv = 1000 * (fall_final - rise_final)
let fall_chop_us = 1e6 * (fall_exit - 80u)

* Report both edges
print rise_step_mv fall_step_mv
let chop_toggle_us = rise_chop_us
print chop_toggle_us
let chop_toggle_us = fall_chop_us
print chop_toggle_us
.endc
.end
