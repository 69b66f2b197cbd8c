* TYRAFE loop gain and phase margin, gain-5 range
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp
.param chop=0

vsupply supply 0 {vdd}
vstim stim bridge_mid dc 0
vrange range_level 0 0
vpd pd_level 0 0
vchop chop_level 0 {chop}
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed

* Channel wired block by block, opened between output and feedback
xbias vdd vss iref pd pdb ntail ncas pfold pcas iabp iabn tyrafe_bias
xinput vdd vss inp inn chop ntail ncas pfold pcas fa fb gp gn tyrafe_input
xoutput vdd vss vddo vsso fa fb gp gn iabp iabn pd pdb out tyrafe_output
xfeedback vdd vss loop_return vref inn range tyrafe_feedback
xwires vss inn fa fb gp gn ntail ncas pfold pcas iabp iabn pdb tyrafe_inner_wires

* Middlebrook double injection at the break
* The 0 V source keeps the DC loop closed; the two AC runs give the voltage and current loop gains.
vinject loop_return out dc 0 ac 1
iinject 0 loop_return dc 0 ac 0

.control
set num_threads=1

* Inject a voltage, then a current
ac dec 20 10 100meg
let voltage_return = -v(out) / v(loop_return)
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 10 100meg
let current_return = i(vinject) / (1 - i(vinject))
let tv = ac1.voltage_return
let loop_gain = (tv * current_return - 1) / (2 + tv + current_return)

* Read the crossover and the margin there
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase at=crossover_hz
let dc_loop_gain_db = loop_db[0]

* Charge a loop whose DC loop gain is negative (positive feedback) with -180 deg
let feedback_negative = real(loop_gain[0]) gt 0
let phase_margin_deg = feedback_negative * (180 + phase_at_crossover) - (1 - feedback_negative) * 180
print dc_loop_gain_db crossover_hz phase_margin_deg

* Write the loop gain for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_db loop_phase
.endc
.end
