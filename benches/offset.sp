* TYRAFE input offset from the pin voltages, gain-20 range
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp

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
op

* Refer the output to the input pins, so the bridge's own mismatch is not charged
let offset_v = (v(out) - v(vref)) / 20 - (v(inp) - v(vref))
let offset_abs_mv = 1000 * abs(offset_v)
let out_v = v(out)
let vref_v = v(vref)
let inp_v = v(inp)
print out_v vref_v inp_v offset_abs_mv
.endc
.end
