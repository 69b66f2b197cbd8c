* tyrafe_input open-loop gain into tyrafe_output
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe_bias.sp
.include $ROOT/circuit/tyrafe_input.sp
.include $ROOT/circuit/tyrafe_output.sp

vsupply supply 0 {vdd}
vstim stim bridge_mid dc 0 ac 1
vrange range_level 0 0
vpd pd_level 0 0
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level track sample
+ vdd vss vddo vsso inp vref iref range pd out tyrafe_testbed

* Channel without its feedback network
xbias vdd vss iref pd pdb ntail ncas pfold pcas iabp iabn tyrafe_bias
xinput vdd vss inp inn ntail ncas pfold pcas fa fb gp gn tyrafe_input
xoutput vdd vss vddo vsso fa fb gp gn iabp iabn pd pdb out tyrafe_output

* Servo the loop at DC only
* The choke follows out at DC, so gp and gn sit at idle, and the capacitor grounds inn to vref at 0.1 Hz.
lservo out inn 1e9
cservo inn vref 1

.control
set num_threads=1

* Read both gate gains well below the dominant pole
ac lin 1 0.1 0.1
let drive = v(inp) - v(inn)
let first_stage_gain_db = db(v(gp) / drive)
print first_stage_gain_db
let first_stage_gain_db = db(v(gn) / drive)
print first_stage_gain_db
.endc
.end
