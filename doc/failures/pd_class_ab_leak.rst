Class-AB pair conducting in power-down
=======================================

Failure
-------
With PD high, the channel kept drawing current from vdd long after the edge. The pd_current bench,
which reads the vdd and vddo pins from a transient after PD rises from the active state, gave on the
sources of bd9176b (``signoff sim signoff/tyrafe.toml pd_current --corner tt,ss_cold,ff_hot``, with
the bench added and nothing else changed, extracted core and bias schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.1 to 1.2 ms after the edge
     - 4.9 ms after the edge
     - gp below vdd
   * - tt
     - 2535 nA
     - 50.7 nA
     - 10 mV
   * - ss_cold
     - 52.7 uA
     - 12.7 uA
     - 200 mV
   * - ff_hot
     - 2.5 nA
     - 1.7 nA
     - 0 mV

Cause
-----
PD pulled every mirror gate to its off rail, gp to vdd and gn to vss, but left iabp and iabn
floating. These nets are the gates of the class-AB pair and of the floating source. With their
stacks off, they held near their active levels on their own capacitance (1.45 V on iabp and 0.91 V
on iabn at ss_cold, 1 ms after the edge), so the class-AB pair stayed on and conducted from gp to gn
through the output stage's two power-down switches. The current decays only as leakage discharges
the two gates, which takes milliseconds when cold. The bench reads a transient, because an operating
point solved with PD high starts the floating gates from the solver's guess and not from their
active levels.

Fix
---
tyrafe_bias now also pulls iabp to vdd with a PMOS on pdb and iabn to vss with an NMOS on pd, each
1.5/1.2 um like its other off switches. On the same bench, with the clamps and the narrow bias
resistors and tyrafe_bias still a schematic, the vdd and vddo current 1.1 to 1.2 ms after the edge
reads 0.25 nA at tt, 0.22 nA at ss_cold and 1.27 nA at ff_hot. The row pd_current holds it to
100 nA at the three corners on the drawn blocks.

The first version of the bench read the current at one time point with the trapezoidal rule, which
rang by about 270 nA from one step to the next once the step grew, and gave negative supply
currents. It now integrates with gear and averages the current over 100 us.
