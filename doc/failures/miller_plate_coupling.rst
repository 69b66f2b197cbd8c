Miller arrays read as wiring on gp and gn
=========================================

Failure
-------
The capacitance-only extraction of tyrafe_output gives gp 209.2 fF and gn 191.8 fF of wiring
(``make wiring``, extracted layout), against the 60 fF that the loop budget allows each of them.
Of this, 156.7 fF (gp) and 152.3 fF (gn) lie between the net and out.

Cause
-----
Magic counts the metal4 of each generated cap_mim_m3_1 unit, which covers the top plate, as
coupling to the metal3 bottom plate below it, although the top plate lies between the two. A lone
generated array of two units reads 68.6 fF in the same way. The rest of the total, 52.5 fF on gp
and 39.5 fF on gn, is the output devices' gates and the drawn wiring, and stays within 60 fF.

Attempts
--------
1. One metal3 sheet under both arrays joined the bottom plates, which read about 2.5 fF more
   on each net than the drawn layout.
2. The sheet became three strips in the column gaps, so that no metal3 lies under the top-plate
   tabs: gp 209.2 fF, gn 191.8 fF. This is the drawn layout.
3. The generator's metal4 coverage was cut to 20% (``ccov 20``) in a trial build: gp 105 fF,
   gn 87 fF. It was not kept, because it only thins the counted metal4 and leaves the top plate's
   contacts at a fifth of the kit's default.

The Miller units later shrank from 19.5 um to 18.5 um, so that the gain-20 range settles from a
CHOP toggle in time (see the note on the CHOP toggle). gp now reads 195.5 fF and gn 177.5 fF, of
which 143.2 fF and 138.3 fF lie to out (``make wiring``, extracted layout).

Result
------
The excess is in parallel with the Miller capacitor (3 pF, now 2.7 pF), not a load to ground, so it lowers the
unity-gain frequency by about 5% and does not cost phase margin. The loop bench at tt on the
extracted core moved from 173 kHz and 78.5 deg (tyrafe_input drawn) to 165 kHz and 78.9 deg
(tyrafe_output drawn too). The loop, settle and gain rows
are met on this extraction at every corner. The figure stays listed as unmet in
``signoff/pending``.
