* TYRAFE sensor front end

.subckt tyrafe vdd vss vddo vsso inp vref iref range pd out
xbias vdd vss iref pd pdb ntail ncas pfold pcas iabp iabn tyrafe_bias
xinput vdd vss inp inn ntail ncas pfold pcas fa fb gp gn tyrafe_input
xoutput vdd vss vddo vsso fa fb gp gn iabp iabn pd pdb out tyrafe_output
xfeedback vdd vss out vref inn range tyrafe_feedback
xwires vss inp vref range inn out fa fb gp gn tyrafe_wires
.ends tyrafe

* Estimated wire loads between the blocks, which no layout joins yet
* The drawn blocks' extraction holds only their own wiring. These are the runs between them, at
* about 0.1 fF per um of metal2, and the pins' pad wiring as estimated before the blocks were drawn.
* Benches that join the blocks themselves (loop, noise) place this cell too.
.subckt tyrafe_wires vss inp vref range inn out fa fb gp gn
* tyrafe_input and tyrafe_output face each other across gp, gn, fa and fb: about 50 um each
cw_gp gp vss 5f
cw_gn gn vss 5f
cw_fa fa vss 5f
cw_fb fb vss 5f
* inn from the feedback gates to the pair: about 100 um
cw_inn inn vss 10f
* out from the output pair to the string's top and the pin
cw_out out vss 30f
* Pins to their blocks
cw_inp inp vss 20f
cw_vref vref vss 30f
cw_range range vss 30f
.ends tyrafe_wires
