* TYRAFE sensor front end

.subckt tyrafe vdd vss vddo vsso inp vref iref range pd chop out
xbias vdd vss iref pd pdb ntail ncas pfold pcas iabp iabn tyrafe_bias
xinput vdd vss inp inn chop ntail ncas pfold pcas fa fb gp gn tyrafe_input
xoutput vdd vss vddo vsso fa fb gp gn iabp iabn pd pdb out tyrafe_output
xfeedback vdd vss out vref inn range tyrafe_feedback
.ends tyrafe
