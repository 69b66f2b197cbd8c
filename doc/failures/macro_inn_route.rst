inn over its wiring plan in the first macro route
=================================================

Failure
-------
The first route of inn in the macro read 30.8 fF on the whole extracted macro
(``signoff extract signoff/tyrafe_macro.toml tyrafe`` and ``scripts/net_wiring.tcl``, a scratch
version of ``layout/tyrafe.tcl``, not kept), against the 30 fF that the floorplan allows on inn. The
two blocks alone already put 23.4 fF on it (8.8 fF in tyrafe_input, 14.6 fF in tyrafe_feedback).

Cause
-----
The run left the input stage's west edge, crossed the row gap between the input stage and the
feedback string, and went 18 um up inside the feedback block beside its tap1 wire. pfold ran
beside it in the same west band for most of its length.

Fix
---
inn now runs straight up a column of its own in the west band, 1.1 um off the vdd ring, into the
end of the feedback block's inn strap at its gain-20 gates, and crosses only the chop and vdd
straps. pfold moved over the input block in metal4. The macro's extraction reads 28.6 fF on inn,
of which 5.2 fF is the run between the blocks (``make wiring``, ``doc/records/wiring.txt``).
