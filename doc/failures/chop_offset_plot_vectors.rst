Chopped offset bench lost its first phase
=========================================

Failure
-------
The first chop_offset deck measured the gain and the operating point of one phase, toggled chop
with ``alter`` and ran the second phase. ngspice then stopped on the average with an unknown
vector, so the bench printed no offset at any corner.

Cause
-----
Every analysis opens a new plot in ngspice, and a vector made by ``let`` belongs to the plot that
was current when it was made. After the next ``dc`` or ``op`` the first phase's gain and offset
were no longer visible by name.

Fix
---
Each figure that the later analyses need is copied into a control variable (``set high_gain =
$&high_gain``) before the next analysis and read back as ``$high_gain``. The deck now prints each
phase's offset and the average at every corner (``signoff sim signoff/tyrafe.toml chop_offset
--corner tt``).
