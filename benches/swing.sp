* TYRAFE output swing at 1% gain loss
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp
.param gain=5
.param range_high={gain > 10 ? 1 : 0}
.param stim_span={vdd / 2 / gain}
.csparam stim_span={stim_span}

vsupply supply 0 {vdd}
vstim stim bridge_mid dc 0
vrange range_level 0 {range_high}
vpd pd_level 0 0
vchop chop_level 0 0
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe

.control
set num_threads=1

* Sweep the output from rail to rail
let step = stim_span / 400
let start = -stim_span
dc vstim $&start $&stim_span $&step

* Normalise the incremental gain to its value at mid-scale
let incremental = deriv(v(out)) / deriv(v(inp))
let middle = length(incremental) / 2
let relative = incremental / incremental[middle]

* Find where it has fallen 1% on each side
meas dc out_low find v(out) when relative=0.99 rise=1
meas dc out_high find v(out) when relative=0.99 fall=last
let headroom_low_mv = 1000 * out_low
let headroom_high_mv = 1000 * (v(supply)[0] - out_high)
print headroom_low_mv headroom_high_mv
.endc
.end
