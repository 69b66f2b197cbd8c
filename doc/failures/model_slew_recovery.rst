Model recovered from the falling slew later than the transistors
================================================================

Failure
-------
model_agreement read 10.71% at ff_hot on the falling edge of the 1 V step: 5.002 us on the model
against 4.518 us on the transistors (extracted blocks, model bench run
``signoff sim signoff/tyrafe.toml model --corner tt,ss_cold,ff_hot --out build/sim/model_before``).
The rising edge agreed within 2.5% at every corner, and the falling edge read 8.70% at tt and
5.04% at ss_cold.

Cause
-----
The model's first stage was one current, clip(gm1 vd), into the gates, with no state of its own.
In the circuit the falling slew empties the left folded branch. fa collapses to the level of fb,
and fb, the summing mirror's gate, falls by about 0.2 V, so the mirror turns off slowly through its
own gate capacitance. When the slew ends, the returning branch current must first recharge fa and
fb, and until it has, the mirror's output current is missing and the stage delivers more than its
DC transfer at the same drive. At ff_hot the transistors' error 2.0 us after the edge was 59 mV
against 98 mV on the model. The knee of the clip was not the cause. Raising knee_fall from 2.58 to
8 moved the model's falling settling by 30 ns.

Fix
---
The model's first stage is split into its right branch and its mirrored left branch. The left
branch flows into fa, through the floating source into fb, and the mirror copies the diode current
on fb into the gates:

=====================  ==========================================================  ====================================
Part                   Equation                                                    Parameters from input_block
=====================  ==========================================================  ====================================
Left branch            ibranch (1 + first / iclip_fall), right = left - first      mirror's idle current (ibranch)
Floating source        NMOS half growing as fb falls, PMOS half growing as fa      NMOS half and both slopes, from fa
                       rises, both zero when fa equals fb                          held 400 and 50 mV below idle
Mirror                 ibranch exp((fb - fb_idle) / mirror_slope)                  fb at idle and halfway to the knee
fa, fb                 cfa, cfb                                                    1 MHz probe of each node, held in the
                                                                                   middle of its slewing swing
=====================  ==========================================================  ====================================

At DC the mirror returns the whole left branch, so the stage's transfer, gm1, R1 and the clip
currents are unchanged, and the loop lag is refitted to the phase margin as before (51 to 65 ns
against 68 to 69 ns). In the same model bench (``--out build/sim/model_fix``) the settling error is now
2.98% rising and 4.70% falling at tt, 2.83% and 3.44% at ss_cold, and 3.17% and 4.07% at ff_hot.
At the four crossings (``signoff sim scripts/crossings.toml model --out build/sim/model_fix_x``) it
is at most 3.68% rising and 8.63% falling, the latter at ss_cold with low passives. The model still
settles late there, because it has no state for the left fold node (foldl), which falls by about
2 V during the slew and leaves the pair's full tail current in the right branch until it has.
