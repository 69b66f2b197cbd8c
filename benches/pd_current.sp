* TYRAFE supply current in power-down
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp

* Gain-20 range, bridge at balance, PD raised from the active state at 100 us
* The supplies are read 1 ms and 4.9 ms after the edge, never from an operating point, because
* a node that PD leaves floating keeps its active level in an operating point solved with PD high.
vsupply supply 0 {vdd}
vstim stim bridge_mid dc 0
vrange range_level 0 1
vpd pd_level 0 pwl(0 0 100u 0 100.01u 1)
vchop chop_level 0 0
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe

.control
set num_threads=1

* Integrate with gear, because the trapezoidal rule rings by hundreds of nA on the supply current
* once the time step grows over the slow decay of the nodes that PD leaves floating.
option method=gear
tran 100n 5m 0 2u

* Read the pins before and after the edge
meas tran active_vdd find i(v.xbed.vvdd) at=99u
meas tran active_vddo find i(v.xbed.vvddo) at=99u
meas tran pd_vdd avg i(v.xbed.vvdd) from=1.1m to=1.2m
meas tran pd_vddo avg i(v.xbed.vvddo) from=1.1m to=1.2m
meas tran late_vdd find i(v.xbed.vvdd) at=5m
meas tran late_vddo find i(v.xbed.vvddo) at=5m
meas tran pd_vss find i(v.xbed.vvss) at=1.1m
meas tran pd_gp find v(xdut.gp) at=1.1m
meas tran pd_iabp find v(xdut.iabp) at=1.1m
meas tran pd_iabn find v(xdut.iabn) at=1.1m

* Supply current of the IP, vdd and vddo pins only
* IREF's 1 uA enters at iref and returns to vss, outside both ammeters, so it is printed apart.
let active_current_ua = 1e6 * (active_vdd + active_vddo)
let pd_current_na = 1e9 * (pd_vdd + pd_vddo)
let pd_current_late_na = 1e9 * (late_vdd + late_vddo)
let pd_vss_ua = -1e6 * pd_vss
let pd_gp_below_vdd_v = {vdd} - pd_gp
print active_current_ua pd_current_late_na pd_vss_ua pd_gp_below_vdd_v pd_iabp pd_iabn
print pd_current_na
.endc
.end
