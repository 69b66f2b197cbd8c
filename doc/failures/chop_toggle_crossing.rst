CHOP toggle slow at the fast, hot crossing
==========================================

Failure
-------
t_chop, the time that OUT needs after a CHOP toggle to come within 0.4 mV of its final value with
9 mV of chopped offset at gain 20, met its row at the three corners (24.9 us at most at ff_hot,
whole run on the extracted core). At the crossing of ff_hot with high passives it read 30.55 us
(``make crossings``), against the 30 us that the MCU's discard rule allows at a 20 us conversion
period.

Cause
-----
The toggle moves OUT by 0.36 V, and the gain-20 loop settles from it as one pole. At that crossing
the pair's gm is lowest and the MIM capacitance highest, so the time constant is about 4.1 us, and
ln(900) = 6.8 of them take 28 to 31 us. The plan had put this crossing at 29 us. Moving CH2 and
CH3 to the cascodes' drains did not change it (30.92 us before and 30.89 us after, with
tyrafe_input as a schematic and tyrafe_output extracted, ``signoff sim`` on scratch configurations,
not kept).

Fix
---
The Miller capacitors were shrunk by about 10%, from 19.5 um to 18.5 um units, which the gain-5
loop can afford with its 75 deg of phase margin. On the schematic of both blocks this gave 27.0 us
at that crossing against 29.7 us, and 73.8 deg of phase margin at the slow, cold crossing with low
passives against 75.1 deg (``signoff sim`` on scratch configurations, not kept). The figures on the
redrawn layout are in ``doc/records/crossings.txt``.
