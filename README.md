# TYRAFE

TYRAFE is a resistive-sensor front end for a 3.3 V microcontroller, built on the SKY130 g5v0d10v5 devices. It amplifies a thermistor or strain half-bridge against a mid-rail reference by 5 or 20 and drives the MCU's SAR ADC input directly, from 3.0 V to 3.6 V and from -40 C to 105 C. The output stage is class AB with rail-to-rail swing. It idles near 10 uA and sources or sinks the 130 uA that the ADC's 10 kohm to mid-supply draws at the rails.

    OUT = VREF + G (INP - VREF),   G = 5 (RANGE low) or 20 (RANGE high)

## Block diagram

```
 IREF --> tyrafe_bias --ntail ncas pfold pcas--> tyrafe_input --fa fb gp gn--> tyrafe_output --> OUT --> ADC
 PD ----> (mirrors,    --iabp iabn pd pdb ------ (choppers CH1, ------------> (class AB,        |
           power-down)                            CH2, CH3)                    floating source,  |
                                       ^ inp  ^ inn  ^ chop                    Miller caps)      |
 INP (bridge) -------------------------+      |      |                                           |
 CHOP ----------------------------------------|------+                                           |
                                              +---- tyrafe_feedback <----------------------------+
 VREF ----------------------------------------->   (20 x 10 kohm,
 RANGE ---------------------------------------->    taps 1 and 4 units above VREF)
```

| Block | Function | Ports |
|---|---|---|
| tyrafe | Top level, the pins of the IP | vdd vss vddo vsso inp vref iref range pd chop out |
| tyrafe_bias | 1 uA reference into an NMOS diode, cascoded mirrors to every bias line, power-down decode | vdd vss iref pd pdb ntail ncas pfold pcas iabp iabn |
| tyrafe_input | Input chopper CH1, NMOS pair with a plain tail, folded into PMOS sources and cascodes through the fold chopper CH2, summed by an NMOS cascode mirror through the mirror chopper CH3 | vdd vss inp inn chop ntail ncas pfold pcas fa fb gp gn |
| tyrafe_output | Floating current source (fa, fb), class-AB control pair (gp, gn), its two stacks, output pair, Miller capacitors, power-down switches | vdd vss vddo vsso fa fb gp gn iabp iabn pd pdb out |
| tyrafe_feedback | 20 res_high_po units from out to vref with transmission gates from the gain-20 and gain-5 taps to inn | vdd vss out vref inn range |

The class-AB control is the core of the design. The floating current source and the class-AB pair are copies of each other and take their gates from the same two diode stacks, so the supply dependence of one cancels that of the other. Each output device closes a translinear loop with its class-AB device and the two stack diodes (see the class-AB operational amplifier thesis, sections 2.2.2, 3.4.2 and 3.4.3). Every device of a loop is drawn at l = 0.7 um with 6 um fingers and scaled only by finger count, so their corner and temperature shifts cancel. vddo and vsso carry only the output pair's current. Connect them to vdd and vss at the pads with their own wires.

PD high powers the channel down. Every mirror gate is pulled to its off rail, gp goes to vdd and gn to vss, and OUT is high impedance. RANGE, PD and CHOP are static pins at supply levels. No block is self-biased, since all bias comes from the external 1 uA, so no start-up circuit is needed. The channel bench shows the start-up from power-up and from PD.

## Chopped mode

A bridge reading that must hold to tens of microvolts uses the chopped mode. Three choppers inside tyrafe_input are switched by CHOP and by chopb from a small inverter beside them:

| Chopper | Where | Devices | On-resistance, tt to worst corner |
|---|---|---|---|
| CH1 | between inp, inn and the A and B pair gates, straight with CHOP low and crossed with CHOP high | transmission gates, NMOS 6/0.55 um and PMOS 12/0.55 um | 966 ohm, 1.79 kohm at ss_cold |
| CH2 | between the PMOS cascodes' drains and fa and gp, in series with a cascode's 2 uA | PMOS 4/0.5 um | 2.88 kohm, 4.56 kohm at ss_cold |
| CH3 | between the NMOS cascodes' drains and fb and gn, in series with a cascode's 2 uA | NMOS 2/0.5 um | 1.44 kohm, 1.53 kohm at ss_cold |

The on-resistances are those that the noise bench's probes measure in the CI run named under Results, on the extracted core.

CH1 and CH2 together keep the signal's polarity through the pair, while the offset of the pair, the fold sources and the PMOS cascodes, which sit between them, changes sign with CHOP. CH3 swaps which mirror device and cascode form the diode, so their mismatch changes sign too. The plan put CH2 and CH3 at the cascodes' sources, which left the cascodes' mismatch in the average, up to 95.5 uV over 30 seeds at ff_hot on the extracted core, so both moved to the drains (`doc/failures/chop_cascode_offset.rst`). What does not chop is the output stage, divided by the first-stage gain. The MCU converts with CHOP low, toggles CHOP once that sample is taken, discards the conversions whose track phase starts within t_chop of the toggle, converts with CHOP high and averages the two results (see the datasheet). The IP needs no clock for this.

## Results

Every figure below is from the whole run `signoff run signoff/tyrafe.toml` that `.ci/run` made on a clean clone of the sources of commit 9ae72e6, which ended in SIGNOFF PASS, at the tt, ss_cold and ff_hot corners of the limits file. In that run tyrafe_input, tyrafe_output and tyrafe_feedback are simulated from the capacitance-only extraction of their drawn layout and tyrafe_bias from its schematic, with estimated wire loads on the pins and, in the loop and noise benches, on the runs between the blocks (see Layout), so every transistor figure reads "extracted core, bias schematic". signoff labels every row "met on the schematic", because every bench of the whole channel holds tyrafe_bias, which has no layout key, and its note names that cell. The label stays until tyrafe_bias is drawn. The model rows run the Verilog-A model on parameters that the model bench characterised from the same netlists at the same corner. The worst corner is named.

| Row | Limit | Worst value | Where | Source |
|---|---|---|---|---|
| Gain error, two-point slope, each range | within 1% | -0.024% | ff_hot, gain 20 | extracted core, bias schematic |
| Phase margin, gain-5 range, ADC load | at least 55 deg | 76.0 deg | ss_cold | extracted core, bias schematic |
| Swing from ground at 1% gain loss, ss_cold | at most 200 mV | 8.8 mV | gain 20 | extracted core, bias schematic |
| Swing from the supply at 1% gain loss, ss_cold | at most 200 mV | 12.5 mV | gain 20 | extracted core, bias schematic |
| Output-stage idle current, every corner and supply | 4.8 to 20 uA | 7.6 to 13.0 uA | ss_cold 3.0 V, ff_hot 3.6 V | extracted core, bias schematic |
| Output-stage idle current, typical | 8 to 12 uA | 10.1 uA | tt | extracted core, bias schematic |
| 0.1% settling of a 1 V step, gain 5 | at most 10 us | 4.92 us | ff_hot | extracted core, bias schematic |
| Input offset, largest of 30 mismatch samples | at most 9 mV | 5.6 mV | tt, sample 12 | extracted core, bias schematic |
| Total supply current | at most 80 uA | 23.0 uA | tt | extracted core, bias schematic |
| Whole channel through the clocked ADC, typical | within 1% | 0.005% | tt | extracted core, bias schematic |
| Whole channel through the clocked ADC, every corner | within 1% | -0.017% | ff_hot | extracted core, bias schematic |
| Input noise, 1 Hz to 10 kHz, gain 20 (stretch) | at most 25 uV rms | 16.8 uV rms | ff_hot | extracted core, bias schematic, .noise |
| Model against transistors, 0.1% settling time of the 1 V step | within 10% | 9.8% | ff_hot, falling | model against extracted core, bias schematic |
| Model's gain error, two-point slope, each range (project row) | within 1% | -0.037% | ff_hot, gain 20 | model |
| Whole channel on the model through the clocked ADC (project row) | within 1% | -0.022% | ff_hot, gain 20 | model |
| THD at 1 kHz, 2 Vpp, gain 5 (stretch) | at most -60 dB | -69.4 dB | ff_hot | model |

The chopped mode's rows are the project's own, in `signoff/tyrafe.toml`, from the same run:

| Row | Limit | Worst value | Where | Source |
|---|---|---|---|---|
| chop_offset_mismatch: offset of the average of one operating point in each phase, gain 20, largest of 30 mismatch samples at each corner | at most 50 uV | 5.3 uV | ff_hot, sample 28 | extracted core, bias schematic |
| chop_offset: the same without mismatch, every corner | at most 50 uV | 1.7 uV | ff_hot | extracted core, bias schematic |
| chop_toggle: t_chop to 0.4 mV after CHOP rises or falls, 9 mV chopped offset at INP, gain 20 | at most 30 us | 22.4 us | ff_hot, rising | extracted core, bias schematic |
| chop_gain: gain error with CHOP high, each range | within 1% | -0.024% | ff_hot, gain 20 | extracted core, bias schematic |
| chop_loop: phase margin with CHOP high | at least 55 deg | 76.0 deg | ss_cold | extracted core, bias schematic |
| chop_settle: 0.1% settling of a 1 V step with CHOP high | at most 10 us | 4.92 us | ff_hot | extracted core, bias schematic |
| chop_channel_gain: chopped sequence through the clocked ADC, gain from the averages, each range | within 1% | -0.029% | ff_hot, gain 20 | extracted core, bias schematic |
| chop_channel_offset: the same sequence, offset of the average at balance | at most 50 uV | 2.0 uV | ff_hot | extracted core, bias schematic |
| chop_noise: noise of the average of two conversions 40 us apart, 1 Hz to 10 kHz, gain 20, each CHOP phase's switches (stretch) | at most 25 uV rms | 6.1 uV rms | ff_hot | extracted core, bias schematic, .noise |

Each phase alone keeps the unchopped offset: over the 30 samples at tt it spans -5.55 to 3.97 mV with CHOP low and -3.97 to 5.55 mV with CHOP high, and at ff_hot -5.75 to 3.88 mV and -3.87 to 5.75 mV. Without the choppers the largest unchopped offset on these seeds was 4.8 mV (the clean-clone run of 2011ad7). The extracted netlist now holds the choppers and the redrawn mirror, so the same seed numbers fall on a different list of devices, and the largest now reads 5.6 mV. The schematic with the summing mirror split into 8 devices of 12 um or 16 devices of 6 um gives 1.61 and 1.70 mV rms over 30 seeds (`signoff sim` of the offset bench on scratch configurations, not kept), so the wider fingers do not cause it.

![Channel at tt: power-up with PD high, PD release, two bridge levels at gain 5, RANGE rise, two levels at gain 20](doc/channel_tt.png)

The plot is the channel bench at tt on the extracted core (`make plots`, which needs gnuplot). OUT and the ADC's sampling capacitor are shown, and the capacitor is reset to mid-supply in each convert phase.

The noise figures are estimates from .noise. The kit gives a fully-on nfet_g5v0d10v5 negative channel noise, so the noise bench drives every on switch (the range gate and, in each CHOP phase, the on paths of CH1, CH2 and CH3) with a probe current of its own, reads its on-resistance R and its transfer to the input, and replaces its channel noise with 4kT/R times that transfer squared (CR-4 in the design review). At tt each CH1 path reads 966 ohm and adds 0.40 uV rms, and the CH2 and CH3 paths, in series with the cascodes' current, reach the input through under 0.5 ohm and add nothing visible. chop_noise weights the densities for two conversions 40 us apart, one in each phase: the devices that the choppers modulate by sin^2(pi f T) and the rest by cos^2(pi f T). The flicker noise of the pair, which dominates a single conversion, then largely cancels, and the average reads 5.35 uV rms at tt against 15.0 uV for one conversion and 14.1 uV for the average of two unchopped conversions.

Each drawn block also has its own configuration, whose row is judged on that block's extraction alone, loaded by its neighbours as schematics. Its figures below are from the same CI run.

| Configuration | Row | Limit | Worst value | Where |
|---|---|---|---|---|
| `signoff/tyrafe_input.toml` | First-stage DC gain, pair to gp and gn, tyrafe_output as load, CHOP low and high | at least 70 dB | 72.9 dB | ff_hot, either level |
| `signoff/tyrafe_output.toml` | Current that OUT sinks and sources 200 mV from each rail, 3.0 V | at least 130 uA | 3559 uA | ff_hot |
| `signoff/tyrafe_feedback.toml` | Tap ratio against 1/5 and 1/20 | within 0.05% | -0.00016% | ss_cold, gain 5 |

`make mismatch` runs gain (both ranges), quiescent and loop over 30 fixed-seed samples at tt and writes each figure's range and sigma to `doc/records/mismatch.txt`. `make crossings` runs the short benches, chop_offset (with its 30 seeds) and chop_toggle among them, and the three block benches at the four crossings of the locked corners (slow and cold with low passives, fast and hot with high passives, and each with the other supply) and writes `doc/records/crossings.txt`. Both run outside CI on the extracted core, and both records are committed with every miss in them. The records of these sources come from one run of each target. In the crossings record all 40 runs pass. The tightest figures there are 74.3 deg of phase margin at ss_cold with low passives, and 6.20 us of settling, 71.3 dB of first-stage gain and 27.8 us of t_chop at ff_hot with high passives. The chopped average's offset reaches 8.3 uV over 30 seeds there. In the mismatch record gain_error spans -0.116% to 0.100% (sigma 0.050%), the output-stage idle current 9.13 to 11.80 uA (sigma 0.59 uA) and the phase margin 76.9 to 78.1 deg (sigma 0.26 deg).

`signoff/pending` lists everything that is not met or not built yet, and CI prints it.

## Model

`model/tyrafe.va` is a Verilog-A model of the whole channel, with the circuit's pins, which `make model` compiles with OpenVAF into `build/model/tyrafe.osdi`. The sign-off configuration loads it into every ngspice run. Its equations follow the circuit:

| Part | Equation | Parameters, from |
|---|---|---|
| First stage | i = Iclip tanh((gm1 vd / Iclip)^n)^(1/n), into R1, the gate capacitance C1 and the Miller capacitance Cm | gm1, R1 and the clip currents with gp and gn held at idle, n from the current at gm1 vd = Iclip, each side (input_block) |
| Output stage | current against the mean gate drive, a cubic Hermite table of nine output levels and the two drive limits, less the output conductance's own current | the transfer at nine levels into the ADC load, Cm and C1 from a 100 kHz run with the gates driven, the drive runs 200 mV from each rail, the headroom into the ADC load (output_block) |
| Feedback | the tap ratio of each range, the string resistance, one lag of the loop | tap ratios and string (feedback_block), the lag fitted so that the model's gain-5 phase margin is the transistors' (loop) |
| Supplies | idle currents, the output current split between vddo and vsso by the class-AB law | output_block at idle |

The model bench, `model/characterise.tcl`, is a command bench that lists the four blocks. At each corner it runs the block benches and the loop bench on the netlist that signoff hands it (the extracted core and the bias schematic), writes `parameters.txt` into its run folder, and then runs the settle bench on the transistors and on the model and the gain and channel benches and a 1 kHz sine on the model. It prints settling_error_pct for each edge, model_gain_error_pct and model_function_error_pct for each range and thd_db. The rows model_gain_error and model_function are the project's own. They hold the model to the specification's 1%, so that a circuit slip that the characterisation carries into the model shows in a figure of the model.

The model bench wrote these parameters in the same CI run:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm1 | 45.7 uS | 56.0 uS | 37.4 uS |
| R1 | 537 Mohm | 1006 Mohm | 123 Mohm |
| Iclip, rising and falling | 3.98, 4.06 uA | 4.09, 4.28 uA | 3.88, 3.91 uA |
| Knee exponent n, rising and falling | 2.74, 2.49 | 2.63, 2.24 | 2.78, 2.59 |
| Cm, C1 | 6.02, 0.55 pF | 6.72, 0.55 pF | 5.36, 0.57 pF |
| Loop lag | 68.7 ns | 69.4 ns | 68.2 ns |
| Tap ratio, gain 5 and gain 20 | 0.2000, 0.0500 | 0.2000, 0.0500 | 0.2000, 0.0500 |
| Drive limit, sourcing and sinking | 4.60, 7.50 mA | 4.88, 8.58 mA | 4.34, 6.44 mA |
| Output-stage idle current | 10.1 uA | 7.6 uA | 13.0 uA |

The model settles 2.2% to 9.8% later than the transistors. The 9.8% is the falling edge at ff_hot, where the transistors leave the slewing part faster than the model's one-point knee does. It was 6.3% before the Miller capacitors were shrunk by 10% for the CHOP toggle (`doc/failures/chop_toggle_crossing.rst`), so the row now holds with little margin. Its gain error is -0.037% to -0.0005%, and on the channel bench it reads the gain within 0.022% in both ranges at every corner, as the transistors do. The loop lag grew from 65.0 to 68.7 ns at tt when the choppers went in, because CH1's on-resistance now sits in front of the pair's gates. The first model settled 15% to 17% late and ran out of drive at the ADC's sampling edge (`doc/failures/model_settling.rst`, `doc/failures/model_drive_clamp.rst`, and DR-13 to DR-20 in the design review). It has no noise or bias start-up, and it holds for the product's ADC load. It has the chop pin, and its parameter pair_offset (0 unless you set it, never fitted by the model bench) is an input offset whose sign follows chop, so that a system simulation shows the toggle step. With 9 mV the model bench reads a 359.6 mV step at gain 20 at tt, as the transistors' chop_toggle bench does (359.6 mV). `make linearity` sweeps it across both ranges at each corner (`doc/records/linearity.txt`).

Under the planted fault `tests/faults/gain5_tap_slip.patch` the gain-5 tap moves one unit, the model bench carries the slip into the model's tap ratio, and model_gain_error fails in the gain-5 range at every corner, at up to +15.2% at ss_cold (the fault check of the same run).

## Datasheet

`doc/datasheet.md` is the user guide: pins, application circuit, operating modes, the chopped mode, the electrical characteristics over the corners, the curves, the timing that an ADC user needs and the model. `make datasheet` writes it from its template, `doc/datasheet.md.in`, and the values of a whole run. The committed copy was written from the CI run named above.

## Layout

tyrafe_input, tyrafe_output and tyrafe_feedback are drawn by one Magic Tcl script each in `layout/`, which places the PDK's generated devices at fixed coordinates and joins them with explicit wires. `make layout` writes `build/layout/BLOCK.gds`. Each block passes both DRC decks and LVS in its own configuration. tyrafe_bias stays a schematic.

| Block | Size | Area | Extracted wiring | Nets that the loop budget names |
|---|---|---|---|---|
| tyrafe_input | 76.0 x 55.6 um | 4224.5 um2 | 417.2 fF | inn 8.8, gatea 32.1, gateb 29.8, gp 4.7, gn 3.6, fa 4.6, fb 33.2 fF |
| tyrafe_output | 89.1 x 72.0 um | 6413.8 um2 | 613.9 fF | gp 195.5, gn 177.5, fa 11.7, fb 10.6 fF |
| tyrafe_feedback | 94.4 x 92.9 um | 8768.9 um2 | 118.5 fF | inn 14.6, tap1 8.6, tap4 8.9 fF |

Areas and total wiring are from `signoff run` on each block's configuration in the same CI run, and the net figures from `make wiring` (`doc/records/wiring.txt`), both on the capacitance-only extraction. The plan allows 30 fF on inn, 60 fF on each of gp and gn, 20 fF on each of fa and fb, and 10 fF on each tap. inn now reaches the pair only through CH1, and the pair's gates sit on gatea and gateb, about 30 fF each, behind CH1's on-resistance (966 ohm at tt). gp and gn miss the plan in tyrafe_output, because Magic reads the metal4 over each generated MIM unit as coupling to its bottom plate on out. That part lies in parallel with the Miller capacitors, and the rows above are met with it, but the miss stays in `signoff/pending` (see `doc/failures/miller_plate_coupling.rst`). fb misses it too: in tyrafe_input it is the summing mirror's gate net. The mirror was redrawn with 16 fingers of 12 um instead of 32 of 6 um when the choppers went in, the fix that its note named, and fb fell from 46.4 to 33.2 fF, mostly the field poly of the gates to the substrate and their edges' fringe, beside 1.2 pF of gate (see `doc/failures/mirror_gate_wiring.rst`, seven attempts). fb reads 43.8 fF over both blocks and stays in `signoff/pending`. fa reads 16.3 fF over both.

No layout joins the blocks yet. The estimated wire loads between them used to sit inside `.subckt tyrafe` as ideal capacitors, which a drawn top level could never match in LVS, so they moved out (CR-2 in the design review). The pin loads (20 fF on inp, 30 fF on each of vref, range, chop and out) are in the testbed, and the loads on the nets between blocks (5 fF on each of gp, gn, fa and fb, 10 fF on inn) are placed only by the loop and noise benches, which join the blocks themselves. Benches that place `tyrafe` whole carry no estimate on those nets until the macro's extraction measures them. The move alone, on the sources of 3a06acd without the choppers, changed these figures of the whole run against the clean-clone run of 2011ad7 (after: a whole run of that tree with only the move, SIGNOFF PASS, extracted core, bias schematic):

| Figure | Before | After |
|---|---|---|
| 0.1% settling of the 1 V step, least, tt, greatest | 4.746, 5.168, 5.544 us | 4.757, 5.171, 5.547 us |
| Output-stage idle current at 3.0 V, tt | 9.091 uA | 9.092 uA |
| Total supply current | 23.06 uA | 23.07 uA |
| Whole channel through the ADC, tt | 0.006527% | 0.006522% |
| Whole channel through the ADC, least over the corners | -0.01427% | -0.01428% |
| Model against transistors, settling, least, tt, greatest | 2.287, 5.194, 6.79% | 2.242, 4.874, 6.321% |

Every other figure of the datasheet's table stayed the same in four digits. The model's settling agreement moved most, because its decks now see the testbed's 30 fF on out, which the model decks did not place before.

![tyrafe_input](doc/layout_tyrafe_input.png)

The input stage: the pair in two common-centroid rows (ABBA over BAAB) with a dummy at each end and the tail beside it, CH1 in a row above the pair with its inp and inn halves mirrored about the pair's centre line, the fold sources with CH2 and the PMOS cascodes beside them at the top, and the summing mirror in one interdigitated row with CH3 and the NMOS cascodes beside it at the bottom. chop and chopb run along the top of the CH1 row and cross no pair gate.

![tyrafe_output](doc/layout_tyrafe_output.png)

The output stage: each translinear loop in one row of equal fingers beside its output device, the output PMOS in its own n-well on vddo, and the two 2 x 2 Miller arrays over field.

![tyrafe_feedback](doc/layout_tyrafe_feedback.png)

The feedback string: 20 units and two dummies as straight bars at one pitch, joined in metal1, with the transmission gates at the vref end and equal tap wires.

A planted layout fault, `tests/faults/pair_unit_crossed.patch`, joins one pair unit's drain to the other side in `layout/tyrafe_input.tcl`, and its configuration's LVS must fail on it. The planted circuit fault `tests/faults/range_decode_inverted.patch` inverts the range decode in the schematic and the layout of tyrafe_feedback alike, and the row gain_error must fail on it. `tests/faults/chop_crossing_miswired.patch` leaves CH2's crossed switches uncrossed in the schematic and the layout of tyrafe_input alike, so LVS still matches but the stage's sign flips with CHOP high, and the row chop_offset must fail on it (it reads over 5 x 10^8 uV at every corner in the fault check of the same run). The second, `tests/faults/gain5_tap_slip.patch`, puts the gain-5 tap's via one bar over, on the head that joins units 2 and 3, and the model's row model_gain_error must fail on it (see Model).

## Running it

You need `signoff`, the project's sign-off command, with ngspice 45, OpenVAF, Magic, netgen, KLayout, Tcl and the sky130A PDK under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. In the last CI run every configuration, the whole channel's and the three blocks', ended in SIGNOFF PASS.

Run the whole channel at the typical corner:

    make channel

Run the tests (the tcltest suite, the layout and the model from source, then `signoff run` on each configuration in `signoff/`, then the pending list):

    make test

`.ci/run` installs what it needs and runs `make test`. On a clean clone of 9ae72e6 it took 8 min 53 s on 8 cores (`make test` 530 s), with every configuration in SIGNOFF PASS and every value of the whole run identical to the run on the working tree before the commit. Most of the time goes into the whole channel's run, where the swing bench's DC sweep needs gmin stepping at nearly every point, chop_offset runs 30 seeds at each corner, and the three planted faults of the channel rerun their rows at every corner.

Outside CI, `make linearity` records the model's gain error against output level (`doc/records/linearity.txt`), `make plots` draws the datasheet's curves (it needs gnuplot), and `make datasheet` writes `doc/datasheet.md` from a whole run's values. `make crossings`, `make mismatch` and `make wiring` write the other records in `doc/records/`.

TYRAFE has no logic. PD, RANGE and CHOP are decoded by transistor inverters inside tyrafe_bias, tyrafe_feedback and tyrafe_input. The chopped mode needs no clock in the IP, because the MCU toggles CHOP between its own conversions. So a logic testbench, an Icarus reset test and the OpenROAD flow still do not apply, and there is no logic fault.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit | One hand-written SPICE subcircuit for each block, and the top level |
| benches | ngspice testbenches, their shared fixtures and the noise-sum helper |
| layout | One Magic Tcl script for each drawn block, and the drawing steps they share |
| model | The Verilog-A model, its characterisation, its linearity sweep and the measurement helpers |
| scripts | Record, wiring, plot, curve, datasheet and crossing helpers |
| signoff | The sign-off configurations, the locked limits and the pending list |
| tests | The tcltest suite, its cases and the planted faults |
| doc | The datasheet and its template, the design review, notes on design failures, the records and the plots |
