Abutted device rings in the output stage
========================================

Failure
-------
The first drawn tyrafe_output matched its schematic but failed DRC in the NMOS row: the
thick-oxide implant marker (hvntm.2, 0.7 um) between neighbouring devices, and contact spacing
(ct.2 and mcon.2) where the tap columns of two generated rings overlapped. One via2 on the output
PMOS drain bus also landed past the end of its metal2 (m2.2).

Cause
-----
The loop devices were placed so that each device's generated guard ring shared a tap column with
the next one. The shared column carried the contacts of both rings, and the implant edges of the
two devices came closer than the marker's spacing.

Fix
---
The devices are placed 0.04 um further apart, which keeps the markers 0.7 um apart, and the
covered column of each ring is generated without contacts (``grc 0``), so only the neighbouring
ring's contacts remain there. The via loop on the drain bus stops one pitch earlier. Both DRC
decks now report zero errors (``signoff run signoff/tyrafe_output.toml``).
