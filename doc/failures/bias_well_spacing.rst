Well and metal2 spacing in the first bias layout
================================================

Failure
-------
The first drawn tyrafe_bias matched its schematic but failed DRC: nwell.8 between the n-wells of
the two PMOS cascodes, which stood 1.55 um apart and met only through the wells of the units above
them, and, after the row between the strings and the NMOS devices was narrowed by 0.5 um, met2.2
where the ncas line ended 0.095 um from the ntail column (``signoff run signoff/tyrafe_bias.toml
--only drc,lvs`` on scratch versions of ``layout/tyrafe_bias.tcl``, not kept).

Cause
-----
Each generated thick-oxide PMOS brings its own n-well, and two high-voltage wells closer than
2 um must be one. The ncas line had been drawn to a fixed x past its via, which the narrower row
brought onto the ntail column.

Fix
---
N-well is painted across the gap between the two cascodes, and between the middle row's PMOS
switches and the cascodes, so each group sits in one well on vdd. The ncas line now ends at its
via. The block passes both DRC decks and LVS in its own configuration.
