Transmission gates loaded the taps
==================================

Failure
-------
The first drawn tyrafe_feedback read 12.8 to 14 fF on tap1 and tap4 in its capacitance-only
extraction, against the 10 fF that the floorplan allows each tap.

Cause
-----
Most of it was not the tap wires, which are 16.04 um of metal2 each, but the gates' own source and
drain stripes. The generator contacts each 6 um stripe over its whole width and straps it in
metal1, so every tap stripe runs beside an inn stripe and a gate pad for its full length.

Fix
---
The four gate devices are generated with their diffusion contacts over the middle 40% of each
stripe (``diffcov 40``) and no metal1 along the stripes. The extraction now gives 8.6 fF on tap1,
8.9 fF on tap4 and 14.6 fF on inn (``make wiring``, extracted layout). Widths and lengths are
unchanged, so LVS still matches. The uncontacted 1.8 um at each stripe end adds diffusion
resistance that a capacitance-only extraction does not show. An estimate from the n+ sheet
resistance puts it near 5% of the gate's on-resistance (about 10 ohm against 241 ohm at tt), well
inside the 500 ohm that the noise budget allows the gate.
