# TYRAFE

TYRAFE is a resistive-sensor front end for a 3.3 V microcontroller, built on the SKY130 g5v0d10v5 devices. It amplifies a thermistor or strain half-bridge against a mid-rail reference by 5 or 20 and drives the MCU's SAR ADC input directly, from 3.0 V to 3.6 V and from -40 C to 105 C. The output stage is class AB with rail-to-rail swing. It idles near 10 uA and sources or sinks the 130 uA that the ADC's 10 kohm to mid-supply draws at the rails.

    OUT = VREF + G (INP - VREF),   G = 5 (RANGE low) or 20 (RANGE high)

## Block diagram

```
 IREF --> tyrafe_bias --ntail ncas pfold pcas--> tyrafe_input --fa fb gp gn--> tyrafe_output --> OUT --> ADC
 PD ----> (mirrors,    --iabp iabn pd pdb -------------------------------------> (class AB,        |
           power-down)                           ^ inp   ^ inn                    floating source,  |
                                                 |       |                        Miller caps)      |
 INP (bridge) -----------------------------------+       +---- tyrafe_feedback <---------------------+
 VREF ------------------------------------------------------->  (20 x 10 kohm,
 RANGE ------------------------------------------------------>   taps 1 and 4 units above VREF)
```

| Block | Function | Ports |
|---|---|---|
| tyrafe | Top level, the pins of the IP | vdd vss vddo vsso inp vref iref range pd out |
| tyrafe_bias | 1 uA reference into an NMOS diode, cascoded mirrors to every bias line, power-down decode | vdd vss iref pd pdb ntail ncas pfold pcas iabp iabn |
| tyrafe_input | NMOS pair with a plain tail, folded into PMOS sources and cascodes, summed by an NMOS cascode mirror | vdd vss inp inn ntail ncas pfold pcas fa fb gp gn |
| tyrafe_output | Floating current source (fa, fb), class-AB control pair (gp, gn), its two stacks, output pair, Miller capacitors, power-down switches | vdd vss vddo vsso fa fb gp gn iabp iabn pd pdb out |
| tyrafe_feedback | 20 res_high_po units from out to vref with transmission gates from the gain-20 and gain-5 taps to inn | vdd vss out vref inn range |

The class-AB control is the core of the design. The floating current source and the class-AB pair are copies of each other and take their gates from the same two diode stacks, so the supply dependence of one cancels that of the other. Each output device closes a translinear loop with its class-AB device and the two stack diodes (see the class-AB operational amplifier thesis, sections 2.2.2, 3.4.2 and 3.4.3). Every device of a loop is drawn at l = 0.7 um with 6 um fingers and scaled only by finger count, so their corner and temperature shifts cancel. vddo and vsso carry only the output pair's current. Connect them to vdd and vss at the pads with their own wires.

PD high powers the channel down. Every mirror gate is pulled to its off rail, gp goes to vdd and gn to vss, and OUT is high impedance. RANGE and PD are static pins at supply levels. No block is self-biased, since all bias comes from the external 1 uA, so no start-up circuit is needed. The channel bench shows the start-up from power-up and from PD.

## Results

Every figure below is from the whole run `signoff run signoff/tyrafe.toml` that `.ci/run` made on a clean clone of the sources of commit 2011ad7, which ended in SIGNOFF PASS, at the tt, ss_cold and ff_hot corners of the limits file. In that run tyrafe_input, tyrafe_output and tyrafe_feedback are simulated from the capacitance-only extraction of their drawn layout and tyrafe_bias from its schematic, with estimated wire loads on the runs between the blocks (see Layout), so every transistor figure reads "extracted core, bias schematic". The model rows run the Verilog-A model on parameters that the model bench characterised from the same netlists at the same corner. The worst corner is named.

| Row | Limit | Worst value | Where | Source |
|---|---|---|---|---|
| Gain error, two-point slope, each range | within 1% | -0.024% | ff_hot, gain 20 | extracted core, bias schematic |
| Phase margin, gain-5 range, ADC load | at least 55 deg | 77.5 deg | ss_cold | extracted core, bias schematic |
| Swing from ground at 1% gain loss, ss_cold | at most 200 mV | 8.8 mV | gain 20 | extracted core, bias schematic |
| Swing from the supply at 1% gain loss, ss_cold | at most 200 mV | 15.4 mV | gain 20 | extracted core, bias schematic |
| Output-stage idle current, every corner and supply | 4.8 to 20 uA | 7.6 to 13.0 uA | ss_cold 3.0 V, ff_hot 3.6 V | extracted core, bias schematic |
| Output-stage idle current, typical | 8 to 12 uA | 10.1 uA | tt | extracted core, bias schematic |
| 0.1% settling of a 1 V step, gain 5 | at most 10 us | 5.54 us | ff_hot | extracted core, bias schematic |
| Input offset, largest of 30 mismatch samples | at most 9 mV | 4.8 mV | tt, sample 12 | extracted core, bias schematic |
| Total supply current | at most 80 uA | 23.1 uA | tt | extracted core, bias schematic |
| Whole channel through the clocked ADC, typical | within 1% | 0.007% | tt | extracted core, bias schematic |
| Whole channel through the clocked ADC, every corner | within 1% | -0.014% | ff_hot | extracted core, bias schematic |
| Input noise, 1 Hz to 10 kHz, gain 20 (stretch) | at most 25 uV rms | 16.8 uV rms | ff_hot | extracted core, bias schematic, .noise |
| Model against transistors, 0.1% settling time of the 1 V step | within 10% | 6.8% | ff_hot, falling | model against extracted core, bias schematic |
| Model's gain error, two-point slope, each range (project row) | within 1% | -0.035% | ff_hot, gain 20 | model |
| Whole channel on the model through the clocked ADC (project row) | within 1% | -0.016% | ff_hot, gain 20 | model |
| THD at 1 kHz, 2 Vpp, gain 5 (stretch) | at most -60 dB | -68.6 dB | ff_hot | model |

![Channel at tt: power-up with PD high, PD release, two bridge levels at gain 5, RANGE rise, two levels at gain 20](doc/channel_tt.png)

The plot is the channel bench at tt on the extracted core (`make plots`, which needs gnuplot). OUT and the ADC's sampling capacitor are shown, and the capacitor is reset to mid-supply in each convert phase.

The noise figure is an estimate from .noise. The kit gives a fully-on nfet_g5v0d10v5 negative channel noise, so the noise bench replaces the channel noise of every MOSFET in tyrafe_feedback with 4kT times the on-resistance of the gate, measured at inn. The off gate and the range inverter put no channel noise on inn.

Each drawn block also has its own configuration, whose row is judged on that block's extraction alone, loaded by its neighbours as schematics. Its figures below are from the same CI run.

| Configuration | Row | Limit | Worst value | Where |
|---|---|---|---|---|
| `signoff/tyrafe_input.toml` | First-stage DC gain, pair to gp and gn, tyrafe_output as load | at least 70 dB | 73.3 dB | ff_hot |
| `signoff/tyrafe_output.toml` | Current that OUT sinks and sources 200 mV from each rail, 3.0 V | at least 130 uA | 3561 uA | ff_hot |
| `signoff/tyrafe_feedback.toml` | Tap ratio against 1/5 and 1/20 | within 0.05% | -0.00013% | ss_cold, gain 5 |

`make mismatch` runs gain (both ranges), quiescent and loop over 30 fixed-seed samples at tt and writes each figure's range and sigma to `doc/records/mismatch.txt`. `make crossings` runs the short benches and the three block benches at the four crossings of the locked corners (slow and cold with low passives, fast and hot with high passives, and each with the other supply) and writes `doc/records/crossings.txt`. Both run outside CI on the extracted core, and both records are committed with every miss in them. In the crossings record all 32 runs pass; the tightest figures there are 75.9 deg of phase margin at ss_cold with low passives, 6.97 us of settling and 72.0 dB of first-stage gain at ff_hot with high passives. In the mismatch record gain_error spans -0.087% to 0.182% (sigma 0.062%), the output-stage idle current 9.25 to 11.48 uA (sigma 0.57 uA) and the phase margin 78.5 to 79.6 deg (sigma 0.29 deg).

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
| R1 | 547 Mohm | 1015 Mohm | 128 Mohm |
| Iclip, rising and falling | 3.98, 4.06 uA | 4.09, 4.28 uA | 3.88, 3.91 uA |
| Knee exponent n, rising and falling | 2.74, 2.49 | 2.63, 2.23 | 2.78, 2.59 |
| Cm, C1 | 6.66, 0.52 pF | 7.43, 0.51 pF | 5.93, 0.54 pF |
| Loop lag | 65.0 ns | 65.6 ns | 64.8 ns |
| Tap ratio, gain 5 and gain 20 | 0.2000, 0.0500 | 0.2000, 0.0500 | 0.2000, 0.0500 |
| Drive limit, sourcing and sinking | 4.60, 7.50 mA | 4.88, 8.59 mA | 4.34, 6.44 mA |
| Output-stage idle current | 10.1 uA | 7.6 uA | 13.0 uA |

The model settles 2.3% to 6.8% later than the transistors. Its gain error is -0.035% to -0.0005%, and on the channel bench it reads the gain within 0.016% in both ranges at every corner, as the transistors do. The first model settled 15% to 17% late and ran out of drive at the ADC's sampling edge (`doc/failures/model_settling.rst`, `doc/failures/model_drive_clamp.rst`, and DR-13 to DR-20 in the design review). It has no noise, offset or bias start-up, and it holds for the product's ADC load. `make linearity` sweeps it across both ranges at each corner (`doc/records/linearity.txt`).

Under the planted fault `tests/faults/gain5_tap_slip.patch` the model bench reads the gain-5 tap ratio as 0.1000. The settling error stays within 2.6%, because the model follows the slip, and model_gain_error fails at +12.2% to +15.2%.

## Datasheet

`doc/datasheet.md` is the user guide: pins, application circuit, operating modes, the electrical characteristics over the corners, the curves, the timing that an ADC user needs and the model. `make datasheet` writes it from its template, `doc/datasheet.md.in`, and the values of a whole run. The committed copy was written from the CI run named above.

## Layout

tyrafe_input, tyrafe_output and tyrafe_feedback are drawn by one Magic Tcl script each in `layout/`, which places the PDK's generated devices at fixed coordinates and joins them with explicit wires. `make layout` writes `build/layout/BLOCK.gds`. Each block passes both DRC decks and LVS in its own configuration. tyrafe_bias stays a schematic.

| Block | Size | Area | Extracted wiring | Nets that the loop budget names |
|---|---|---|---|---|
| tyrafe_input | 75.0 x 48.1 um | 3606.4 um2 | 337.0 fF | inn 16.8, gp 4.7, gn 3.2, fa 4.7, fb 46.4 fF |
| tyrafe_output | 89.1 x 73.0 um | 6502.8 um2 | 645.1 fF | gp 209.1, gn 191.7, fa 11.7, fb 10.6 fF |
| tyrafe_feedback | 94.4 x 92.9 um | 8768.9 um2 | 118.5 fF | inn 14.6, tap1 8.6, tap4 8.9 fF |

Areas and total wiring are from `signoff run` on each block's configuration in the same CI run, and the net figures from `make wiring` (`doc/records/wiring.txt`), both on the capacitance-only extraction. The plan allows 30 fF on inn, 60 fF on each of gp and gn, 20 fF on each of fa and fb, and 10 fF on each tap. gp and gn miss it in tyrafe_output, because Magic reads the metal4 over each generated MIM unit as coupling to its bottom plate on out. That part lies in parallel with the Miller capacitors, and the rows above are met with it, but the miss stays in `signoff/pending` (see `doc/failures/miller_plate_coupling.rst`). fb misses it too: in tyrafe_input it is the summing mirror's gate net, and after six attempts Magic still reads 46.4 fF on it, mostly the field poly of its 32 gates to the substrate and their fringe to the drains, beside 1.2 pF of gate (see `doc/failures/mirror_gate_wiring.rst`). fb reads 57.0 fF over both blocks and stays in `signoff/pending` too. fa reads 16.4 fF over both, since the floating source's strips in tyrafe_output were also left bare of metal1. No layout joins the blocks yet, so the top level, `circuit/tyrafe.sp`, carries estimated wire loads for the runs between them (5 fF on each of gp, gn, fa and fb, 10 fF on inn, 30 fF on out) and for the pins, and the loop and noise benches place the same cell.

![tyrafe_input](doc/layout_tyrafe_input.png)

The input stage: the pair in two common-centroid rows (ABBA over BAAB) with a dummy at each end, the tail beside it, the fold sources and the summing mirror interdigitated.

![tyrafe_output](doc/layout_tyrafe_output.png)

The output stage: each translinear loop in one row of equal fingers beside its output device, the output PMOS in its own n-well on vddo, and the two 2 x 2 Miller arrays over field.

![tyrafe_feedback](doc/layout_tyrafe_feedback.png)

The feedback string: 20 units and two dummies as straight bars at one pitch, joined in metal1, with the transmission gates at the vref end and equal tap wires.

A planted layout fault, `tests/faults/pair_unit_crossed.patch`, joins one pair unit's drain to the other side in `layout/tyrafe_input.tcl`, and its configuration's LVS must fail on it. The planted circuit fault `tests/faults/range_decode_inverted.patch` inverts the range decode in the schematic and the layout of tyrafe_feedback alike, and the row gain_error must fail on it. The second, `tests/faults/gain5_tap_slip.patch`, puts the gain-5 tap's via one bar over, on the head that joins units 2 and 3, and the model's row model_gain_error must fail on it (see Model).

## Running it

You need `signoff`, the project's sign-off command, with ngspice 45, OpenVAF, Magic, netgen, KLayout, Tcl and the sky130A PDK under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. In the last CI run every configuration, the whole channel's and the three blocks', ended in SIGNOFF PASS.

Run the whole channel at the typical corner:

    make channel

Run the tests (the tcltest suite, the layout and the model from source, then `signoff run` on each configuration in `signoff/`, then the pending list):

    make test

`.ci/run` installs what it needs and runs `make test`. On a clean clone of 2011ad7 it took 9 min 21 s on 8 cores (`make test` 558 s), and on a clean clone of dee88d7, whose later changes touch no circuit, 7 min 43 s (`make test` 461 s), with every value of the whole run identical and every configuration in SIGNOFF PASS. Most of the time goes into the whole channel's run, where the swing bench's DC sweep needs gmin stepping at nearly every point and the two planted circuit faults rerun their rows at every corner.

Outside CI, `make linearity` records the model's gain error against output level (`doc/records/linearity.txt`), `make plots` draws the datasheet's curves (it needs gnuplot), and `make datasheet` writes `doc/datasheet.md` from a whole run's values. `make crossings`, `make mismatch` and `make wiring` write the other records in `doc/records/`.

TYRAFE has no logic. PD and RANGE are decoded by transistor inverters inside tyrafe_bias and tyrafe_feedback, so a logic testbench, an Icarus reset test and the OpenROAD flow do not apply, and there is no logic fault.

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
