Model settled 15% slower than the transistors
=============================================

Failure
-------
The first model took gm1, R1, Cm and the clip currents from the block benches and the output
stage's transfer from the output block, with a plain tanh limit in the first stage and no other
pole. The model bench as it then stood gave, at tt, a 0.1% settling time of the 1 V step of
5.96 us rising and 5.87 us falling on the model, against 5.17 us and 5.00 us on the transistors
(extracted core, bias schematic): 15.3% and 17.4% slow, beyond the 10% that model_agreement
allows. Its step records showed the model slewing at 0.48 V/us against 0.59 V/us.

Cause
-----
Two things were missing. The folded cascode clips abruptly once one branch empties, near 100 mV
of drive, and a tanh through the same slope and clip current reaches only 81% of the clip current
at the step's 100 mV midpoint. And the channel's closed-loop dominant pole is set by the loop's
non-dominant poles as well as by gm1 / Cm, because with a second pole at five times the crossover
the dominant closed-loop pole lies near 1.4 times the crossover. The transistors lagged by about
4 deg more than the model at 200 kHz (string and pair capacitance at inn, fold nodes and summing
mirror), so the model's second pole sat too high and its dominant pole too low. Its closed-loop
bandwidth was 187 kHz against 208 kHz at idle. These two comparisons came from closed-loop AC runs
of the gain-5 channel at tt on the model and on the transistors, made while the cause was sought
and not kept as benches.

Fix
---
The input block bench now reads the stage's current at drive Iclip / gm1 as well as at 250 mV,
and the model sharpens its tanh by the exponent that meets that point. The model bench runs the
loop bench on the transistors and fits one lag in the model's feedback so that the model's phase
margin equals theirs (65 ns at every corner). The settling error is now 2.3% rising and 5.2%
falling at tt, and at most 6.8% at ff_hot (model bench in the whole run of the clean clone of
2011ad7).
