Model decks kept the old testbed pins
=====================================

Failure
-------
Once the testbed in ``benches/fixtures.sp`` gained the chop_level input and the chop pin, every
transistor bench ran, but the model bench stopped at its first model deck with an ngspice error on
the testbed instance and wrote no parameters.

Cause
-----
``model/characterise.tcl`` writes the model's own decks line by line. Their testbed instance and
the model's instance still carried the ten pins of the channel without chop, so the node count no
longer matched the subcircuit.

Fix
---
``model_deck`` writes the chop source, the testbed with chop_level and chop, and the model with
its chop pin, with chop low unless a deck asks for it. The chop toggle deck sets it from a PWL
source. ``tests/characterise.test`` checks the pin lines of a model deck (model-deck-pins,
model-deck-chop). It does not compare them with the testbed, so a later change of the testbed's
pins still shows first as a failed model bench.
