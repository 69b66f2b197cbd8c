Model's output stage ran out of drive at the ADC's sampling edge
================================================================

Failure
-------
Run in place of the transistors on the channel bench at each corner, on the parameters that the
model bench then wrote, the model read the gain-20 range 1.51% low
at tt, 1.05% at ss_cold and 2.02% at ff_hot, against 0.007%, 0.007% and -0.014% on the
transistors (extracted core, bias schematic). At the tt sampling instant its OUT was still
14.5 mV from its final value. The 1 V step, which the model bench compares, agreed within 6.8%.

Cause
-----
The output stage's table ended at the two levels 200 mV from the rails, where the stage carries the
ADC's 130 uA, and the gate drive was clamped 50 mV beyond them. The model's stage could therefore
deliver about 0.3 mA. When the ADC's switch joins the 50 pF, reset to mid-supply, to OUT, the
transistors deliver several milliamperes with their gates driven to the rails and recover within
the track phase, while the model slewed at 0.3 mA into the capacitor. The 1 V step never asks for
more than about 80 uA, so it did not show.

Fix
---
The output block's drive runs, which hold out 200 mV from each rail with the pair overdriven, now
also print the gates' mean level. The model bench takes them as the table's two end points, at
4.6 mA sourcing and 7.5 mA sinking at tt, and the gate drive stops there as the real gates stop at
the rails. The model bench also runs the channel bench on the model, and the project row
model_function holds it to 1%. It now reads 0.003% and 0.014% at tt (model bench in the whole run
of the clean clone of 2011ad7).
