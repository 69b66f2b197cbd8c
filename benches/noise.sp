* TYRAFE input-referred noise, gain-20 range
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp

vsupply supply 0 {vdd}
vstim stim bridge_mid dc 0 ac 1
vrange range_level 0 1
vpd pd_level 0 0
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level track sample
+ vdd vss vddo vsso inp vref iref range pd out tyrafe_testbed

* Channel wired block by block, so that inn can be probed
xbias vdd vss iref pd pdb ntail ncas pfold pcas iabp iabn tyrafe_bias
xinput vdd vss inp inn ntail ncas pfold pcas fa fb gp gn tyrafe_input
xoutput vdd vss vddo vsso fa fb gp gn iabp iabn pd pdb out tyrafe_output
xfeedback vdd vss out vref inn range tyrafe_feedback
xwires vss inp vref range inn out fa fb gp gn tyrafe_wires
iprobe 0 inn dc 0 ac 0
bkelvin kelvin 0 v = temper + 273.15

.control
set num_threads=1
op
echo "noise_kelvin = $&v(kelvin)"

* Integrate 1 Hz to 10 kHz; every device's total goes to a file for the noise sum
noise v(out) vstim dec 20 1 10k 1
setplot noise2
print all > noise_totals.txt
echo "noise_band_hz = 9999"

* Measure the on gate at inn with a current into inn
* The kit gives the on NMOS negative channel noise, so its share is taken as 4kT times this resistance.
alter vstim acmag=0
alter iprobe acmag=1
ac lin 1 10 10
let gate_ohm = abs(v(inn) - v(xfeedback.tap1))
echo "switch_ohm = $&gate_ohm"
* Take every MOSFET of the feedback block as the switch, because the extraction numbers the on
* gate's fingers. The off gate and the range inverter put no channel noise on inn.
echo "noise switches: xfeedback"
.endc
.end
