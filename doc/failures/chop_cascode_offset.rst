Cascode mismatch left in the chopped average
============================================

Failure
-------
With CH2 between the fold nodes and the PMOS cascodes' sources and CH3 between the summing
mirror's drains and the NMOS cascodes' sources, as first planned, the chopped average met its row
at tt (41.0 uV at most over 30 seeds, whole run on the extracted core). Over the same 30 seeds at
ff_hot it read 95.5 uV (``signoff sim signoff/tyrafe.toml chop_offset --corner ff_hot,ss_cold``),
and at the crossing of ff_hot with 3.0 V it read 102.9 uV (``make crossings``). Seed 11 was the
worst at every corner.

Cause
-----
The cascodes sat outside the choppers. A cascode's gate-source mismatch moves its source, the fold
node or the mirror drain, and that node's output conductance turns it into a current that does not
change sign with CHOP. 2 mV added to one PMOS cascode's gate moved the average by 7.2 uV at tt and
by 16.2 uV at ff, 105 C, 3.0 V, and 2 mV on one NMOS cascode by 3.6 and 4.6 uV. These figures are
from the chop_offset deck of each corner rerun on its extracted netlist with that one gate shifted,
outside signoff, and not kept. The fold nodes' conductance rises at hot and fast corners, so the
cascodes' share rose there. The plan had taken it as under 5 uV.

Fix
---
CH2 now sits between the PMOS cascodes' drains and fa and gp, and CH3 between the NMOS cascodes'
drains and fb and gn, so each fold source and its cascode, and each mirror device and its cascode,
swap together. Each switch is in series with a cascode's 2 uA, so its resistance costs only a few
millivolts of the cascode's drain margin, and its noise reaches the input through a transfer of
under 0.1 ohm. On the schematic of tyrafe_input, over the same 30 seeds at ff_hot, the average
reads 4.1 uV at most against 92.4 uV with the switches at the sources (``signoff sim`` of the
chop_offset bench on a scratch configuration with tyrafe_input as a schematic, not kept). The
figures on the redrawn layout are in the README. The row chop_offset_mismatch now runs its 30
seeds at all three corners.
