* TYRAFE idle currents
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp

vsupply supply 0 {vdd}
vstim stim bridge_mid dc 0
vrange range_level 0 0
vpd pd_level 0 pwl(0 1 5u 1 5.01u 0)
vchop chop_level 0 0
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe

.control
set num_threads=1

* Release power-down and let the channel settle at idle
tran 50n 100u
meas tran vddo_a find i(v.xbed.vvddo) at=100u
meas tran vsso_a find i(v.xbed.vvsso) at=100u
meas tran vdd_a find i(v.xbed.vvdd) at=100u
let output_stage_ua = 1e6 * (vddo_a + vsso_a) / 2
let supply_current_ua = 1e6 * (vdd_a + vddo_a)
print output_stage_ua supply_current_ua
.endc
.end
