Summing-mirror gates read as wiring on fb
=========================================

Failure
-------
The capacitance-only extraction of the first drawn tyrafe_input gave fb 78.0 fF of wiring
(``make wiring``, extracted layout), against the 20 fF that the floorplan allows fa and fb.
tyrafe_output added its own 14.8 fF.

Cause
-----
fb is the gate net of the summing mirror, drawn first as 32 fingers of 6 um by 3 um in two rows,
strapped between the rows. Magic counts three things on it that lie inside the generated devices,
not in the drawn wiring:

- the fringe between each gate and the local-interconnect and metal1 stripes over its source
  and drain, 192 um of gate edge on each side, which scales with the mirror's total width and
  not with its finger count;
- the field poly at the finger ends and between the rows, to the substrate;
- the poly and contacts of the generator's second gate contact row on the far side of each row.

The drawn wiring of fb (the strap, its metal3 riser and the metal2 line to the edge) is a few fF.

Attempts
--------
Each figure is fb in tyrafe_input from its capacitance-only extraction.

1. Each row keeps its gate contacts only on the strapped side between the rows (``topc 0`` on
   the top row, ``botc 0`` on the bottom row): 70.9 fF (vss 43.3, mirl 13.3, mirr 12.2).
2. A trial build also cut the source and drain contact coverage to 60% (``diffcov 60``):
   70.5 fF. The generator still ran metal1 and its contacts along each whole stripe, so the
   fringe barely moved. Not kept.
3. A trial build then drew metal1 only over the contacts (``full_metal 0``): 70.5 fF, no change,
   for the same reason. Not kept.
4. The stripes were generated bare of metal1 (``viasrc 0 viadrn 0``), each contacted to metal1
   only under its own via: 57.9 fF.
5. With that, the diffusion contacts over the middle 60% of each stripe (``diffcov 60``) in a
   trial build: 51.4 fF.
6. The contacts over the middle 40% (``diffcov 40``), with the mirror's three metal2 lines a row
   moved from 1.6 um to 1.0 um off the row's centre so that the vias stay on the shortened
   stripes: 46.4 fF (31.9 fF to the substrate, mirl 6.7, mirr 5.6), with DRC clean and LVS
   matched (``signoff run signoff/tyrafe_input.toml``).
7. The block was redrawn with its three choppers, and the mirror with fewer, wider fingers: one
   interdigitated row of 16 fingers of 12 um by 3 um (eight a device, ``nf=8`` in the schematic),
   gate contacts on the strapped top side only, bare stripes contacted over their middle 40%, and
   the three metal2 lines 1.0 um apart across the row. fb reads 33.4 fF (vss 22.6, mirr 4.2,
   mirl 3.5) from ``signoff extract signoff/tyrafe_input.toml tyrafe_input`` and
   ``tclsh scripts/net_wiring.tcl build/extracted/tyrafe_input.spice fb``, extracted layout. This
   is the drawn layout, with DRC clean and LVS matched (``signoff run signoff/tyrafe_input.toml``).
   The choppers CH2 and CH3 later moved to the cascodes' drains, which rewired the block around
   the mirror, and fb now reads 33.2 fF (vss 22.4, mirr 4.2, mirl 3.9) by ``make wiring``.

What is left is mostly the gate edge's fringe to the stripes, which scales with the total width
and not with the finger count, and the field poly of 16 gates to the substrate.

The floating source
-------------------
The same fringe, between full metal1 strips, put 7.8 fF between fa and fb across the floating
current source in tyrafe_output, where fa read 16.4 fF and fb 14.8 fF, so fa read 21.1 fF over
both blocks. Its two devices' strips are now bare of metal1 too and are contacted only under
their buses: fa 11.7 fF and fb 10.6 fF in tyrafe_output (``make wiring``), with DRC clean and LVS
matched (``signoff run signoff/tyrafe_output.toml``). With attempt 7 and the rewired choppers, fa
reads 16.3 fF over both blocks, within the plan, and fb 43.8 fF (4.6 fF and 33.2 fF in
tyrafe_input by ``make wiring``, extracted layout).

Result
------
The mirror's own gate capacitance on fb is about 1.2 pF by hand estimate (576 um2 of thick-oxide
gate in saturation), so the 33.2 fF is about 3% more, and the mirror pole moves by that much. The
uncontacted 3.5 um at each end of a 12 um stripe adds, by estimate from the n+ sheet resistance
(114 ohm per square), some tens of ohms to each device, against the mirror's 1/gm of tens of kohm.
A capacitance-only extraction does not show it. gain_error, phase_margin and settling are judged
on this extraction by the whole run (figures in the README). fb stays listed as unmet in
``signoff/pending``.

The 12 um fingers fall in the 8 to 20 um width bin of the kit's model, while the output NMOS keeps
6 um fingers in the 4 to 8 um bin. fb still follows gn at idle within 9 to 20 mV over the three
corners (extracted layout). The figures are the operating points of the decks that ``signoff run
signoff/tyrafe_input.toml`` wrote under ``build/signoff/tyrafe_input/spec/input_block``, rerun
directly in ngspice with ``ngbehavior=hsa``.
