Via stacks and a ring tap in the first macro layout
===================================================

Failure
-------
The first drawn macro failed DRC at the via stacks that take the runs between the blocks up to
metal4, where the metal3 between via2 and via3 was under the minimum area, and in metal1 spacing at
the via that joins the feedback block's vss tie to the ring, where the via's pad sat off-centre on
the 0.29 um ring tap and left a notch (``signoff run signoff/tyrafe_macro.toml --only drc,lvs,lef``
on scratch versions of ``layout/tyrafe.tcl``, not kept).

Cause
-----
The via2 and via3 landing pads of a stack overlap, and together they covered less than the
0.24 um2 that metal3 needs where nothing else widens it. The ring tap's via was centred on the tap
column, not on the tie line that it joins.

Fix
---
The via3 pads are 0.5 x 0.5 um, which covers the metal3 minimum area on their own (``via3`` in
``layout/tyrafe.tcl``), and the vss via is centred on the tie line. The macro passes both DRC decks,
LVS and its LEF check in its own configuration.
