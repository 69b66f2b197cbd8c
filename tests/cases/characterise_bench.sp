* Test bench for the deck helper
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe_input.sp
.include $ROOT/circuit/tyrafe.sp
.param gain=5

vsupply supply 0 {vdd}
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe
rprobe xdut.gp 0 1

.control
tran 10n 1u
print v(out)
.endc
.end
