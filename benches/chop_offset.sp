* TYRAFE chopped offset from the pin voltages, gain-20 range
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

vsupply supply 0 {vdd}
vstim stim bridge_mid dc 0
vrange range_level 0 1
vpd pd_level 0 0
vchop chop_level 0 0
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe

.control
set num_threads=1

* Measure this sample's gain in each phase from two points 20 mV either side of balance
dc vstim -0.02 0.02 0.04
let low_gain = (v(out)[1] - v(out)[0]) / (v(inp)[1] - v(vref)[1] - v(inp)[0] + v(vref)[0])
set low_gain = $&low_gain
alter vchop dc = 1
dc vstim -0.02 0.02 0.04
let high_gain = (v(out)[1] - v(out)[0]) / (v(inp)[1] - v(vref)[1] - v(inp)[0] + v(vref)[0])
set high_gain = $&high_gain

* Read the pins at balance with chop high, then with chop low
op
let high_offset_v = (v(out) - v(vref)) / $high_gain - (v(inp) - v(vref))
set high_offset_v = $&high_offset_v
set high_out_v = $&v(out)
alter vchop dc = 0
op
let low_offset_v = (v(out) - v(vref)) / $low_gain - (v(inp) - v(vref))
let low_out_v = v(out)
let vref_v = v(vref)
let inp_v = v(inp)

* Report each phase and the average of the two
let low_offset_mv = 1000 * low_offset_v
let high_offset_mv = 1000 * $high_offset_v
let average_offset_uv = 1e6 * (low_offset_v + $high_offset_v) / 2
let chop_offset_uv = abs(average_offset_uv)
echo "low_gain = $low_gain"
echo "high_gain = $high_gain"
echo "high_out_v = $high_out_v"
print low_out_v vref_v inp_v
print low_offset_mv high_offset_mv average_offset_uv
print chop_offset_uv
.endc
.end
