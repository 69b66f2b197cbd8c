Model bench read a number with a message inside it
==================================================

Failure
-------
At ss_cold and ff_hot the first model bench stopped on the output block's log, on a line that
read ``load_ua = 3.2499870787Note: Starting dynamic gmin stepping``. The bench refused it as not a
number, so no parameter of that corner was written. At tt the same deck passed.

Cause
-----
ngspice ran with stdout and stderr joined into one log. The gmin-stepping note goes to stderr and
landed in the middle of a printed figure, because stdout was still buffered when it was written.
Only corners whose operating point needs gmin stepping print that note.

Fix
---
The model bench runs ngspice under ``stdbuf -oL``, as signoff does, and writes stderr to a file of
its own. Both files are still read for error lines, so a failed run still stops the bench. Every
corner now characterises.
