# lepstep

lepstep is a two-range low-noise amplifier for the 28 GHz receive channel of a 5G phased-array element on IHP SG13G2, built to stand in for the element's variable-gain amplifier. Two cascode npn13G2 stages give about 15.3 dB of gain in the high range. A third coil lies under the output transformer, and in the low range an sg13_lv switch shorts it, which lowers the coupling to the secondary, while a second switch returns a 68 fF capacitor at c2 to ground, which holds the primary's resonance at 28 GHz. The gain steps down by about 6.1 dB, flat within 0.9 dB across 26.5 to 29.5 GHz, and S21's phase moves by at most 7.3 degrees between the ranges at 28 GHz. Between the two, the range pin is an analog gain control: a transistor driver sets the three switch gates from it, and the gain follows a dB-linear law between 0.15·vcc and 0.85·vcc, monotonic and within 1 dB of the law at every corner, while a CMOS driver on the pin still selects the two ranges. The output is matched to 50 ohm in both ranges, by a load across the primary, a 25 ohm resistor in series with the secondary that a third switch shorts in the high range, and a 280 fF series capacitor that is also rf_out's DC block. The input stage is a cascode, so the change of load behind it reaches neither the input match nor the noise figure. A CMOS pin en puts the amplifier in standby for time-division duplex, with every HBT off.

```
                                 vcc                        vcc
                                 |                          |
                                 L1 || rc1       rload || Lp ::: Ls -- sec --+-- xrout 25 ohm --+-- xcout 280 fF -- rf_out
                                 |                          |   :::           +---- xoutsw ------+
 rf_in -- Lg --| lepstep_input |-- c1 --| lepstep_output |--+ c2 L3 -- tert -- 30 ohm -- xswitch -- vss
               |   Q1 + Q2     |        |   Q3 + Q4      |  |
                    |   ^                   |   ^           +-- xct 59 fF -- vss
                    Le  | vb1              Le2  | vb2       +-- xctune 68 fF -- 60 ohm -- xtune -- vss
                    |   +---| lepstep_bias |----+
                 vss_in             |                        range -- lepstep_switch driver -- the three gates
                                  iref
```

The coils are lumped coupled inductors with a Q of 15 at 28 GHz. Each has the DC resistance of its top-metal spiral, and a skin-loss ladder makes up the rest of its loss at 28 GHz without a DC drop. They lie outside the core, which holds both stages, the range block, the output network, the bias and their resistors and capacitors. The core is drawn in Magic from the kit's PCells, and every figure below is simulated on its extraction joined to the coils, with the wire from each device to its coil as an uncoupled inductor in netlist/lepstep_coils.spice.

## Results

All figures are from `signoff run signoff/lepstep.toml` in `bash .ci/run` on a fresh clone at 1f8f0ba, whose verdict was SIGNOFF OPEN (the one open item is the listed miss base_pulldown_missing). It simulates the extracted core (typical corner: tt, 1.5 V, 27 C) unless the row names another run. The worst case over the four corners is given where the limit binds every corner. Goals stand beside their rows, and the goals that are missed are rows of signoff/pending (Open items).

| figure | typ | worst over corners | limit |
| --- | --- | --- | --- |
| S21 at 28 GHz, high range | 15.3 dB | 13.3 dB (hot) | at least 12 dB |
| gain step at 28 GHz | 6.15 dB | 5.88 (hot) to 6.32 dB (slow) | 4 to 8 dB |
| gain step, 30 mismatch samples at typ | 6.01 to 6.25 dB | | 4 to 8 dB |
| step flatness, greatest less least step over 26.5 to 29.5 GHz | 0.56 dB (goal 0.5 dB, missed) | 0.86 dB (hot) | at most 1.0 dB |
| abs of S21's phase change between the ranges at 28 GHz | 4.1 deg (goal 5 deg) | 7.3 deg (hot, goal missed) | at most 10 deg |
| highest abs phase change over 26.5 to 29.5 GHz (sp bench, figure) | 8.0 deg | 10.3 deg (hot) | |
| noise figure at 28 GHz, high range | 2.37 dB (goal 2.4 dB) | 3.43 dB (hot, goal 3.5 dB) | at most 4.5 dB |
| noise figure change between ranges | 0.22 dB | 0.30 dB (hot) | at most 0.5 dB at typ (stretch) |
| highest S11, 26.5 to 29.5 GHz, both ranges | -15.1 dB | -11.7 dB (hot) | at most -8 dB |
| highest S11 in the package, 20 pH on each ground pin (ground bench) | -14.2 dB | -12.1 dB (fast) | at most -10 dB |
| highest S22, 26.5 to 29.5 GHz, high range | -13.3 dB | -10.6 dB (hot) | at most -10 dB |
| highest S22, 26.5 to 29.5 GHz, low range | -12.7 dB | -12.0 dB (hot) | at most -10 dB |
| lowest Rollett K, 1 to 60 GHz | 127 | 92 (fast) | above 1 |
| highest abs(delta), 1 to 60 GHz | 0.957 | 0.957 (typ) | below 1 |
| lowest Rollett K in the package (ground bench) | 3.7 | 3.2 (fast) | above 1 |
| largest shared ground inductance that keeps K above 1 (ground bench, figure) | 15 pH | 15 pH (slow, fast) | |
| highest ripple transfer from vcc to rf_out, 0.05 to 5 GHz (ripple bench) | -31.2 dB | -30.1 dB (slow) | at most -13 dB |
| gain drop at -20 dBm, low range | 0.29 dB | 0.37 dB (slow) | at most 1 dB |
| peak collector-emitter voltage, -20 dBm | | 1.15 V (fast) | below 1.5 V at fast |
| lowest collector-emitter voltage, -20 dBm | | 0.433 V (slow, goal 0.45 V) | at least 0.4 V at slow |
| highest range switch voltage, -20 dBm, both ranges (headroom bench) | | 1.52 V (fast, the output switch) | at most 1.65 V at fast |
| DC power | 16.9 mW | | at most 20 mW at typ |
| whole-circuit tone gain, high range (transient) | 15.3 dB | | at least 12 dB at typ |
| whole-circuit tone step after the range pin toggles | 6.06 dB | 5.76 (hot) to 6.22 dB (slow) | 4 to 8 dB |
| input stage current (power bench) | 5.04 mA | | 4.85 to 5.15 mA at typ |
| iref pin below vcc (power bench) | 0.59 V | 0.55 (fast) to 0.64 V (slow) | 0.3 to 1.0 V |
| bias multiplier's saturation margin (bias block, schematic) | | 0.34 V (slow) | at least 0.1 V |
| bias reference impedance peak over its DC value (bias block, schematic) | | 0.996 (fast) | at most 1.15 |
| model S21 against the transistors, both ranges | 0.10 dB | 0.25 dB (fast) | within 1 dB |
| IIP3, low range (model) | -4.7 dBm | -5.8 dBm (slow) | at least -10 dBm (stretch) |
| transimpedance step from c2 to rf_out (coupling bench) | 6.26 dB | 6.06 (hot) to 6.49 dB (slow) | 4 to 8 dB |
| effective coupling, third coil open (coupling bench) | 0.658 | 0.658 (fast) | 0.65 to 0.75 |
| effective coupling, third coil shorted (coupling bench) | 0.622 | 0.625 (hot) | at most 0.35 (stretch, missed) |
| supply current in standby, iref sink excluded, the higher of both ranges (en bench) | 9.8 uA (goal 5 uA) | 12.7 uA (fast), 8.0 uA at hot | at most 20 uA at typ and 100 uA at hot |
| turn-on time from en rising, the latest of the high range, the steepest pin voltage, and en and range rising together (en bench) | 65.6 ns (goal 20 ns) | 75.5 ns (fast, together) | at most 100 ns |
| turn-off time from en falling (en bench) | 2.1 ns | 3.9 ns (hot) | at most 50 ns |
| S21 at 28 GHz in standby, both ranges (en bench) | -61.1 dB | -60.7 dB (slow) | at most -15 dB |
| peak collector-emitter voltage, -5 dBm at rf_in in standby (standby overload bench) | | 1.15 V (fast) | below 1.5 V at fast |
| highest range switch voltage, -5 dBm at rf_in in standby (standby overload bench) | | 0.79 V (fast) | at most 1.65 V at fast |

### Gain control

The range pin sets the gain from the low range at vss to the high range at vcc (Range block, under Design). The control benches sweep it over 31 voltages from 0 to vdd on the extraction at every corner, in the same sign-off run at 1f8f0ba:

| figure, over the pin from 0 to vdd | typ | worst over corners | limit |
| --- | --- | --- | --- |
| greatest change of S21 at 0.15·vdd and 0.85·vdd from the rails (control_flat) | 0.063 dB, 0.37 deg | 0.099 dB (hot), 0.37 deg (typ) | at most 0.1 dB and 1 deg |
| least change of S21 from one voltage to the next (control_monotonic) | +0.002 dB | +0.0007 dB (fast) | at least -0.02 dB |
| greatest departure from the dB-linear law between 0.15·vdd and 0.85·vdd (control_law_error) | 0.62 dB (goal 0.3 dB, missed) | 0.99 dB (fast) | at most 1 dB |
| greatest slope between neighbouring voltages (control_slope) | 9.2 dB/V (goal 8 dB/V, missed) | 11.4 dB/V (fast) | at most 12 dB/V |
| greatest phase difference of S21 from the high range (control_phase) | 6.1 deg (goal 3 deg, missed) | 8.4 deg (hot) | at most 10 deg |
| highest S11, 26.5 to 29.5 GHz (control_s11) | -15.0 dB | -11.7 dB (hot) | at most -8 dB |
| highest S22, 26.5 to 29.5 GHz (control_s22) | -12.3 dB | -10.6 dB (hot) | at most -10 dB |
| lowest Rollett K and highest abs(delta), 1 to 60 GHz (control_k, control_delta) | 127, 0.957 | 92 (fast), 0.957 (typ) | above 1, below 1 |
| noise figure at 28 GHz above the high range's (control_nf) | 0.22 dB (goal 0.2 dB, missed) | 0.30 dB (hot) | at most 0.5 dB |
| supply current above the high range's (control_current) | 0.009 mA (goal 0.1 mA) | 0.010 mA (fast) | at most 0.5 mA |
| gain drop at -20 dBm, the worse of the drop level and the steepest level (control_gain_drop) | 0.37 dB | 0.46 dB (slow) | at most 1 dB |
| standby supply current while the pin ramps from 0 to vdd with en low (control_standby) | 9.7 uA | 7.8 uA at hot | at most 20 uA at typ and 100 uA at hot |
| the pin's input resistance to vss (control_sp, figure) | 300 kohm | 262 (fast) to 435 kohm (slow) | |
| model S21 against the transistors at the steepest voltage (model_control_agreement) | 0.12 dB, 2.7 deg | 0.29 dB, 3.4 deg (fast) | within 1 dB |

The steepest step lies at 1.04 and 1.05 V at typ and fast and at 0.44 and 0.40 V at slow and hot, since the law's soft ends move with the thermal voltage of the driver's pair. The datasheet gives the law itself, gain and phase at 28 GHz against the pin at every corner, from the control_sp runs of this sign-off run (scripts/control_law.py). The gates take up to 53 ns (coupling), 25 ns (tuning) and 121 ns (output) to settle within 5 mV after a step of the pin from 0.35·vdd to 0.65·vdd or back (`make pin-step` at 1f8f0ba, doc/records/pin_step.csv), since each is driven through its 70 or 210 kohm overdrive resistor. The driver draws about 46 uA whenever en is high, at any pin voltage, against the plan's bound of 1 uA at the rails (driver_rail_current in signoff/pending), and nothing in standby.

The step and the phase across the band, from the sp bench of the same run:

| corner | least step, 26.5 to 29.5 GHz | greatest step | flatness | phase change at 28 GHz, high less low | highest abs phase change in the band |
| --- | --- | --- | --- | --- | --- |
| typ | 5.76 dB | 6.32 dB | 0.56 dB | -4.1 deg | 8.0 deg |
| slow | 5.85 dB | 6.62 dB | 0.77 dB | -6.0 deg | 9.3 deg |
| fast | 5.90 dB | 6.17 dB | 0.27 dB | -0.9 deg | 5.3 deg |
| hot | 5.38 dB | 6.24 dB | 0.86 dB | -7.3 deg | 10.3 deg |

Only fast meets both of version 2's goals, 0.5 dB of flatness and 5 degrees of phase change; typ misses the flatness goal and slow and hot miss both. The 30 and 60 ohm resistors that keep the gain control monotonic moved the low range (Design failures, The half-on switches dipped the gain), and no retune for these goals has been attempted (phase_change_goal and step_flatness_goal in signoff/pending).

The coupling bench drives a test current into c2 of the extracted core and reads the transimpedance to rf_out in each range (coupling_step). It reads 6.26, 6.49, 6.18 and 6.06 dB at typ, slow, fast and hot, against the whole circuit's gain_step of 6.15, 6.32, 6.14 and 5.88 dB, within 0.18 dB at every corner, against the 1 dB that the sixth design review asked for.

The datasheet, doc/datasheet.md, is generated by `make datasheet` from the sign-off run and the records, and gives every figure with its least, typical and greatest value, the figures with and without the package's bumps, and the step and phase across the band at every corner.

The gain step over the 30 mismatch seeds at fast and at hot was run outside CI at 6968675, before the standby devices and the gain control were added, and has not been rerun on this design (`signoff sim signoff/lepstep.toml sp --corner fast,hot --samples 30`, doc/records/mismatch_fast_hot.txt): 5.38 to 5.46 dB at fast and 6.25 to 6.42 dB at hot, inside the 4 to 8 dB of the specification. Over the same 60 seeds, read from the run's spread lines since it judges only the step on the seeds, S21 in the high range reads 13.20 to 17.73 dB, the highest S11 -10.49 dB, the highest S22 -10.13 dB in the high range and -11.05 dB in the low range, the step's flatness at most 0.36 dB, the phase change at 28 GHz at most 1.2 degrees and over the band at most 3.6 degrees, the lowest K 67 and the highest delta 0.955. The high range's S22 at hot thus keeps only 0.13 dB from -10 dB on its worst seed.

In the package, with both ports returned off the die and 20 pH on each ground pin (ground bench of the same run), S21 in the high range reads 14.3 dB at typ and 12.7 dB at hot, 1.1 and 0.7 dB under the ideal ground, and the noise figure is in the datasheet's package table.

The ripple bench reads -96.9, -48.2 and -33.9 dB from vcc to rf_out at 0.1, 1 and 2.5 GHz at typ in the high range, since rf_out is DC blocked, and 10 mV of ripple at 1 GHz moves the output stage's current by 0.84 mA.

At slow the lowest collector-emitter voltage at -20 dBm is 0.433 V. At fast it is 0.53 V. The highest voltage on a range switch at -20 dBm at fast is 1.52 V, on the output switch; the coupling and tuning switches read 1.26 and 1.31 V, below version 2's 1.59 and 1.61 V since the 30 and 60 ohm resistors take part of the swing.

![S11 and S21 of both ranges at the typical corner](doc/sp_typ.png)

The plot is generated by `make plots` (scripts/plot_sp.py) from the sp bench on the extracted core at the typical corner. The committed one was drawn by the same script from the typical sp run of the sign-off run named above.

### Coupling reached

The specification asks for an effective coupling of about 0.7 with the switch open and 0.3 with it shorted. The coupling bench, with the coils and the range block's switches alone, reads 0.657 open and 0.588 shorted at typ, with the wires in series. With the low range retuned, the step comes from the change of coupling and inductance, so a lower shorted coupling is a larger step. Three attempts on the first design raised k(p,3) and k(s,3) together from 0.64 to 0.70, 0.74 and 0.78, and reached 0.49, 0.46 and 0.42 shorted, with steps of 8.4 to 11.1 dB at typ. One more on the retuned design raised them from 0.50 to 0.85 and reached 0.40 shorted, with a 16 dB step, past the binding 4 to 8 dB (doc/records/coupling_shorted, attempt 4). L3 (200 pH) and its couplings (0.50 each) are therefore sized by the 28 GHz step. The shorted coupling is kept as a stretch row (coupling_shorted) that is printed as missed, gates nothing, and names the four attempts as out of reach.

## Layout

![The drawn core](doc/lepstep_core.png)

The core is 185 by 140 um (25,900 um2). layout/pcells.py writes the kit's KLayout PCells for every device to GDS, and layout/lepstep_core.tcl reads them into Magic, places them by coordinates, wires them and labels the pins. The sizes that the netlists may still move stand as variables at the top of the script. `make draw` builds build/layout/lepstep_core.gds, and `make layout-plot` generates doc/lepstep_core.png from it (layout/plot.py). Signal flows west to east. The two Q1 halves are mirrored about one TopMetal2 emitter strap that runs straight to e1, with the base fed at the centre of the bar. The three Q4 devices sit in a row over the two Q3 halves, each bias reference sits beside its RF device in the same orientation, and each PMOS multiplier leg is split in two and placed diagonally about the two halves of the diode device. The supply decoupling lies in the north-east and south-west corners over a Metal1 ground plane. The enable devices sit at the west edge between the south decoupling capacitors and the input DC block, beside the en pin. The legs' gates are split from the diode's: each row's leg gates are joined by a poly bridge over the diode's gate and rise on Metal2 to the pass device, while the diode's gate is strapped to its own drain, iref. The cascode node's standby sink lies just north of Q2, its drain on a 4.8 um Metal2 stub from the q1c join, with en_b brought to its gate on Metal3 between the Q1 and Q2 rings.

The range switches and the output network lie along the east edge. The fixed and tuning capacitors hang under the east end of the c2 bar, with the tuning switch and its 60 ohm resistor below them, and the coupling switch on the same ground bus with its 30 ohm resistor between its drain bus and the tert pin. The range driver sits under xccb2, between the output stage's south capacitors, from x 98 to 123 um: the four divider resistors hang from y 22.4 um, the NMOS row (the pair's diodes, the three sinks and their replicas) stands over them and the PMOS row (the reference switch, the pair, the tail and the three sources) over that, so each drain link is one Metal1 strap, and the rppd degeneration and drive resistors lie in the band to the north. Each generator's replica sits 1.53 um from its sink. The two degeneration resistors share one pitch and one length, and so do the coupling and tuning drive resistors, so each pair matches. The range pin's run comes west from the east edge on Metal4 just north of the ground bus, the three drive lines go east on Metal2 to the gate resistors, and the multiplier line reaches the driver on Metal4 from the bias block. The three switch gates carry the labels xswitch_gate, xswitch_tgate and xswitch_ogate in the top cell, their drive lines xswitch_drive_c, xswitch_drive_t and xswitch_drive_o, and the pair's drains xswitch_sense and xswitch_ref, so that the benches probe them on the extraction. The output switch sits at the sec pin, with the output resistor beside it and the 280 fF capacitor over it, whose top plate runs north to the out pin. The plate bias resistors lie between the c2 bar and the vcc rail.

`signoff run signoff/lepstep_core.toml` in the CI run at 1f8f0ba finds no DRC error in the kit's deck, matches the layout to the five netlists in LVS (83 devices and 13 ports), and extracts 1282 fF of wiring capacitance (lepstep_core.wiring_fF in its report). At 49ffcd5, before the driver was drawn, 28.5 fF of the then 1116 fF lay at c2, which the fixed capacitor's sizing counts, 19.7 fF at sec and 20.0 fF at mo, mostly the output switch's interleaved fingers, 8.8 fF at the tuning plate and 7.2 fF at out. A run folder's cells.spice (build/signoff/lepstep/spec/sp/typ/cells.spice, read after the CI run) holds lepstep_core as Magic extracted it, so the extraction is what ngspice simulates. Magic extracts no inductance, so the drawn run from each device to its pin is part of that pin's wire in netlist/lepstep_coils.spice, with 10 um more to the coil.

| pin | drawn run to the devices | wire in the coil netlist |
| --- | --- | --- |
| lg | 18 um, 8 um wide | 28 um at 8 um, 13.0 pH |
| e1 | 47 um at 5 um, and a 19 um strap at 9.6 um | 76 um at 6 um, 39.5 pH |
| c1 | 54.5 um, 5 um wide | 64.5 um at 5 um, 35.9 pH |
| e2 | 50 um, 5 um wide | 60 um at 5 um, 33.4 pH |
| c2 | 24.5 um at 3 um, and a 62 um bar feeding the Q4 row at four points | 55 um at 3 um, 36.1 pH |
| sec | a 3 um pad at the edge and a 1 um strap along the output switch, about 10 um to the middle of its fingers | 20 um at 3 um, 13.1 pH |
| tert | 3 um of TopMetal2 to the foot of the 30 ohm coupling resistor | 13 um at 3 um, 8.6 pH |

Each coil's return to vcc or its ground pin is a 15 um wire at 5 um (8.3 pH), and each coil is shortened by its wires so that each path keeps its inductance. out is not a coil terminal: it is rf_out, the top plate of the 280 fF capacitor, and its wire to the next stage is the integrator's.

## Ports

| port | direction | layer and edge | description |
| --- | --- | --- | --- |
| rf_in | input | | 50 ohm RF input, through Lg to the lg pin. DC blocked inside the core |
| rf_out | output | TopMetal2, east (out) | 50 ohm RF output, matched in both ranges. DC blocked inside the core by the 280 fF series capacitor, so it carries no DC |
| vcc | supply | TopMetal2, north | 1.425 to 1.575 V |
| vss | supply | TopMetal2, south | ground and substrate of the core, the returns of Le2 and L3, and the range block |
| vss_in | supply | | return of Le, the input stage's emitter coil |
| vss_out | supply | | return of the secondary Ls, the output loop with its load |
| range | input | TopMetal2, east | analog gain control from vss to vcc, about 300 kohm to vss at typ (262 to 435 kohm over the corners). Below 0.15·vcc the low range, above 0.85·vcc the high range, so a CMOS driver selects the two ranges; between them the gain rises on a dB-linear law, ratiometric to vcc (Gain control, below) |
| en | input | TopMetal2, west | CMOS level. High is active, low is standby, in which every HBT is off |
| iref | input | TopMetal2, west | bias reference. An external sink draws 100 uA out of the pin to ground, and the pin sits about one PMOS Vgs (0.55 to 0.64 V) below vcc |

The core adds one TopMetal2 pin for each coil terminal: lg and e1 on the west edge, c1 on the north edge, e2 on the south edge, and c2, sec and tert on the east edge. en sits on the west edge at y 54 to 57 um, 3 um above iref. sec is the secondary's hot end, which feeds the output switch and resistor. The east edge holds, from south to north, tert (y 29.2 to 32.2 um), range (40 to 42.1), c2 (59 to 62), sec (64.2 to 67.2) and out (90.6 to 93.6).

Note that iref must sink current. A source that pushes current into the pin holds it at vcc, the PMOS multiplier turns off and both stages lose their bias. The project row iref_pin holds the pin between 0.3 and 1.0 V below vcc at every corner.

### Standby

en is a CMOS input on the vcc domain, the gate of a minimum inverter. High is active and low is standby, in which the PMOS multiplier's legs are off, both bias reference nodes are pulled to vss (vb1 and vb2 follow through the isolation resistors), and every HBT is off. The benches drive en through 1 kohm with 100 ps edges, and hold it high where they judge the active state.

In standby the diode device keeps its gate and drain on iref, so the pin stays about one PMOS Vgs below vcc and the external sink's 100 uA still flows from vcc (150 uW at typ), which the standby rows leave out. An integrator who turns the sink off as well saves that, and the amplifier then turns on no faster than the sink restarts. The range driver takes its bias from the multiplier line, which standby pulls to vcc, and its reference divider is cut by xrefsw, so in standby it draws nothing whatever the pin's voltage (standby_current_control), and it starts with the stages when en rises. en and range may change together: the en bench runs that case too. In a scratch run on the schematic at typ, with a -40 dBm tone and both pins rising together from the low range in standby, the output tone overshot by 1.3 dB as the bias turned on and was within 0.25 dB of its level 54 ns after the edge from 35 ns after it. When the supply comes up with en low, the pull-up holds the legs' gates at vcc and the pull-downs hold the reference nodes at vss. A scratch run on the schematic with a 200 ns supply ramp and en low read under 1 uA on either stage's emitter line at typ, fast and hot. Both scratch runs were made before the cascode node's standby sink was added (Design failures, The cascode node floated in standby).

### Ground returns

The three ground pins must reach the package or board ground on their own bumps or vias and must not be joined on the die. vss carries the core's current, the supply decoupling's return, the range block and the local loops of the output stage (Le2) and the third coil (L3). vss_in carries only the input stage's emitter current through Le, which closes through the source. vss_out carries only the secondary's current, which closes through the load. Where the output loop shares a bump with Le's return, its current feeds back into the input stage.

The input match assumes 20 pH of bump on vss_in in series with Le's 78 pH: Le was cut from 85 to 78 pH so that S11 stays under -10 dB both on an ideal ground and on that bump. The package bench (bench/ground.sp) returns both ports off-chip, puts 20 pH on each pin and draws iref through an ideal 100 uA sink. There the lowest Rollett K is 3.2 at fast (project rows ground_stability and ground_stability_delta) and the highest in-band S11 -12.1 dB at fast (s11_package). Joined on one shared bump, the pins keep K above 1 up to 15 pH at slow and fast, the figure shared_bump_max_ph, swept from 5 to 100 pH in 5 pH steps. These package figures hold for the ideal sink alone. With 1 pF across the sink, returned off the die like the ports and the supply, the 15 pH shared bump fails at fast (K 0.98 in the high range at 24 GHz), and on the three separate 20 pH bumps the lowest K falls to 1.78, still above 1 (ground bench at fast with that capacitor added, run outside sign-off at 02a7d2b). The sink's capacitance returns the iref pin straight to the package ground while the die's vss sits on its bump.

## Design

Each device below is in the netlist named with its block, with its reason beside it.

**Input stage (netlist/lepstep_input.spice).** Q1 (xq1, xq1b) is two npn13G2 devices of Nx=10 in parallel at 2.5 mA each, which halves the base resistance of a single device, the largest noise source of the first cut. Le (78 pH with its wires) sets the input resistance, counting the package's 20 pH bump on vss_in, and Lg (290 pH) with the 18 um DC block xcin (about 480 fF) resonates the input. Q2 (xq2) is one Nx=10 cascode whose base sits within 10 mV of vcc through xrcb (rsil, 28 um) and is bypassed by xccb (26 um cap_cmim). Its Vbe at -40 C leaves Q1 its headroom. xrc1, a 250 ohm rppd across L1 (185 pH), loads the first stage and holds the c1 swing. xsink, a 0.15 by 10 um NMOS gated by en_b, draws a few uA from the cascode node q1c through Q2 in standby and holds it one Vbe below vcc, since an input tone rectified by Q2's base-emitter junction would otherwise lift the floating node until Q1 neared 1.5 V. When active it is off and adds about 1 fF to q1c.

**Output stage (netlist/lepstep_output.spice).** xcc, a 12 um cap_cmim (0.22 pF), couples c1 to Q3's base and divides the c1 swing against Q3's input, which holds Q3's headroom at slow. Q3 (xq3, xq3b) is two Nx=10 devices with 110 pH of emitter degeneration (Le2). Q4 (xq4, xq4b, xq4c) is three Nx=10 devices at a low current density, so that its lower Vbe leaves Q3 its collector-emitter headroom at -40 C; its base is fed and bypassed as Q2's. The primary, Lp (150 pH with its wires), is tuned at c2 by xct, a 6.29 um cap_cmim (59 fF), with Q4, the drawn wiring (about 28 fF) and the off tuning branch beside it, so that the high range peaks at 28 GHz at typ. The fixed capacitor and the tuning capacitor carry most of both ranges' tanks, so a MIM corner moves both ranges' resonances alike. xrload, a 167 ohm rppd across the primary, lowers the tank's Q and steadies the output impedance over the corners for the match. xcout, a 13.66 um cap_cmim (280 fF), is the series match, whose reactance cancels the secondary's leakage inductance in both ranges, and rf_out's DC block.

**Transformer (netlist/lepstep_coils.spice).** The secondary Ls is 110 pH with its wires and k(p,s) = 0.91 between the coils, 0.66 from c2 to rf_out once the wires are in series, which sets the high range's output near 50 ohm. L3 is 200 pH with k(p,3) = k(s,3) = 0.50, sized by the step.

**Range block (netlist/lepstep_switch.spice).** The range pin is a gain control from vss to vcc. A driver sets the three switch gates from it, each gate through a 4.7 kohm rppd that is far above the gate's reactance at 28 GHz, so an off gate floats and follows its drain instead of loading it.
- The coupling switch xswitch, a 64 um sg13_lv_nmos in 4 um fingers (7.7 ohm on, 31 fF off), shorts L3 to vss through xrcouple, a 30 ohm rppd. The resistor holds the fully-on branch above the tertiary's 35 ohm, where a half-on switch absorbs the most power, so the gain falls monotonically as the gate rises (Design failures, The half-on switches dipped the gain).
- The tuning branch is xctune, a 6.74 um cap_cmim (68 fF) from c2 to the plate, xrtune, a 60 ohm rppd, and xtune, a 20 um switch (about 25 ohm) from the plate to vss. 68 fF holds c2's resonance near 28 GHz once the shorted L3 has lowered the primary's inductance, and the branch's 85 ohm sits at the capacitor's reactance, its loss peak, so the half-on tuning switch cannot dip the gain either. In the high range the plate sits near vcc/2 through two rhigh resistors of about 100 kohm (xrhalf1, xrhalf2, 4 uA) and a 20 kohm rppd (xrplate), so c2's swing through the capacitor leaves the off switch under 1.65 V.
- The output switch xoutsw, an 80 um switch in 4 um fingers (about 6 ohm on, 38 fF off), shorts xrout in the high range. xrout, a 25 ohm rppd from sec to the capacitor, raises the shorted tertiary's low secondary impedance towards 50 ohm in the low range and takes about 2.5 dB of the step.
- The driver divides the pin to 0.35 of itself (xrsense1, xrsense2, about 300 kohm, which the pin sees) and compares it in a degenerated sg13_lv_pmos pair (xpsense, xpref, 20 um each, with a 12.8 kohm rppd from each source to one 10 uA tail) with 0.175 of vcc from a divider that xrefsw cuts in standby (xrref1, xrref2). Both inputs scale with vcc, so the law is ratiometric, and the window is centred at half of vcc. The tail hands its whole current to one side outside the window.
- Each gate has a generator. A 10 uA PMOS source pushes into the node, and an NMOS sink takes 1.3 times one side of the pair, so the node is pulled to vss once that side carries 77% of the tail. The remaining current runs through a resistor into a diode-connected 0.5 um replica of the switches (xreplicac, xreplicat, xreplicao), so each gate is a switch threshold plus a resistive overdrive and the law follows the switches over process and temperature. The coupling and tuning gates follow the reference side with a 70 kohm rppd each (xrdrivec, xrdrivet), one law for both, so their phases cancel. The output gate follows the sense side with a 210 kohm rhigh (xrdriveo), which takes it to vcc before the window ends.
- The tail and the three sources copy the bias block's multiplier line (mirror), which standby pulls to vcc, so the driver draws nothing from vcc in standby and starts with the stages when en rises. Enabled, it draws about 46 uA whatever the pin's voltage.

**Bias (netlist/lepstep_bias.spice).** iref feeds a diode-connected sg13_lv_pmos (xmdiode, 40 um) that copies it 5.1 times into one reference leg for each stage (xmleg1, xmleg2, 204 um each). Each leg feeds a diode-connected Nx=2 npn13G2 at the current density of its RF device, with a 15 kohm rsil from its collector to its base bypassed by 0.49 pF, a 2.0 pF reference capacitor, a 1.5 kohm rsil to the RF base, and an rsil in its emitter at ten times the DC resistance of its stage's emitter path, coil and wires (xreref1 2.3 ohm, xreref2 2.9 ohm). The block draws 1.13 mA, and the input stage carries 5.04 mA at typ (power bench, on the e1 line). The legs' gates (mirror) reach iref through xpass, a 10 um sg13_lv_pmos whose gate is en_b, the output of a minimum inverter on en. In standby xpass opens, xoff (1 um) pulls mirror to vcc so that both legs are off, and xpd1 and xpd2 (1 um NMOS, gates on en_b) pull the two reference nodes to vss, with vb1 and vb2 following through the isolation resistors. The diode keeps its gate and drain on iref, so iref holds its level and the sink's current in standby. At turn-on only the sink discharges the legs' 3 pF of gate from vcc, and xpass is wide enough to add nothing to that.

**Core (netlist/lepstep_core.spice).** The core joins the four blocks and carries 9.6 pF of supply decoupling, four 2.4 pF MIM capacitors. The north pair reaches vcc through a 29 ohm rppd each, which damps the ring of the 0.5 nH bond wire against the decoupling near 2.4 GHz, and the south pair is undamped to hold vcc at 28 GHz.

## Use

The tools this project needs are ngspice 45 with OSDI, Magic, netgen and KLayout, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with the packages in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest), and `signoff`, the sign-off command that runs the benches at every corner and holds each figure to the specification. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. A run whose only failures stand in signoff/pending ends in SIGNOFF OPEN.

```
make sim MODE=high CORNER=typ     # S-parameters from 1 to 60 GHz and the 28 GHz noise figure
make compress MODE=high           # the gain drop at -20 dBm in the high range (MODE=low in the low range)
make layout                       # draw, DRC, LVS, extraction, every bench on it, the layout plot
make test                         # draw, pytest, then signoff run on both configurations
```

The Python packages are installed by `make sim`, `make test` and every other target that simulates, which run `python3 -m pip install -r requirements.txt` once and again whenever requirements.txt changes (build/python-packages.stamp). The benches run python3 from PATH, so where the system's python3 refuses to install packages, a virtual environment must be activated first.

`make sim` takes MODE=high or low, CORNER=typ, slow, fast or hot, and TEMP to override the corner's temperature. TEMP is a number of degrees C from -40 to 85, the range of the models and the specification. make checks all three before it draws or simulates anything, and a bad value stops it with a one-line error that leaves build/ as it was. A TEMP in the environment is ignored, because it usually names a temporary folder. `make compress` runs the compression bench at the corner in the range that MODE names and prints the gain drop at -20 dBm. The locked gain_drop row judges the low range, which the sign-off run simulates. `make model CORNER=typ` fits the model at that corner and prints its S21, noise figure, IIP3 and phase change in both ranges beside the transistors'. Every simulation target draws the core first, since the benches simulate its extraction, and each long target prints its run time as its first line.

`make sim` prints the S-parameters, Rollett K and abs(delta) of the chosen range and its noise figure at 28 GHz, and writes these folders. RUN is the corner, or the corner and the temperature when TEMP is given (slow_temp_-40.0).

| folder | contents |
| --- | --- |
| build/sim/ | lepstep_MODE_RUN.s2p, the chosen range's Touchstone file, kept from run to run |
| build/signoff/lepstep.sim.sp/spec/sp/RUN/ | the sp bench's deck (run.sp), the extracted core (cells.spice), logs and both ranges' Touchstone files |
| build/signoff/lepstep.sim.noise/spec/noise/RUN/ | the noise bench's deck, logs and the input-referred noise densities of both ranges |

signoff empties build/signoff/lepstep.sim.sp/ and build/signoff/lepstep.sim.noise/ at the start of each `make sim`, so only the last run stays there.

Six records are too long for CI. Each writes a small CSV, and all but pin-step a PNG, under doc/records/ that name the commit and corner they ran on. The compression, two-tone and turn-on records write a failed run into their CSV with the reason; the gate-sweep and pin-step records stop with the reason and write nothing. bench/records.toml holds their benches, outside signoff/, since CI runs every configuration there whole.

| target | what it runs | time on 8 shared cores |
| --- | --- | --- |
| make compress-sweep | the extracted core at 28 GHz, both ranges, -40 to -5 dBm at typ and fast, with the gain, the 1 dB point and every HBT's peak Vce | 74 min at d1fb170 with three jobs and 55 min at 77f1082 with four, while other runs shared the machine |
| make twotone | the model at the four corners (two-tone record, IIP3 and dynamic range), and one transistor two-tone run at typ in the low range at -30 and -25 dBm per tone as its check | about 20 to 25 min (the model at four corners in under a minute, the transistor check 19 min at 6968675 and 23 min at 49ffcd5, while other runs shared the machine) |
| make turn-on | the extracted core at typ in the high range with a -40 dBm tone, en rising from standby, 40 ns at a 2 ps step, against a run with en held high | 8 min at f09edb5 and 20 min at 8430d6b, while other runs shared the machine, and 20 min at 1f8f0ba, beside the pin-step record for its first 5 min; at 1f8f0ba the tone settled within 0.5 dB and 5 degrees 32.5 ns after en rose (doc/records/turn_on.csv) |
| make gate-sweep | the extracted core at the four corners with the three range gates forced one at a time from 0 to vdd, the other two in their low-range states, S21 and its phase at 28 GHz | about 1 min (57 s at 8430d6b, while other runs shared the machine, and 64 s at 1f8f0ba alone) |
| make pin-step | the extracted core at the four corners, the pin stepped from 0.35·vdd to 0.65·vdd at 5 ns and back at 205 ns, 405 ns at a 20 ps step, with the time each gate takes to settle within 5 mV | about 15 min (5 min 27 s at 1f8f0ba, beside the turn-on record) |
| make datasheet | the noise figure from 24 to 32 GHz at the four corners, the noise bench at the four corners with 20 pH on each ground pin (the package), then the control law's table and plot (scripts/control_law.py, doc/control_law.md) and doc/datasheet.md with its plots from the latest `signoff run signoff/lepstep.toml` and the records | under 1 min (14 s at 992b313) |

make datasheet refuses a sign-off run whose inputs differ from the tree, and noise runs older than the tree.

The compression record has not been rerun on this design: its run at b44c250 was stopped to keep the machine for CI, a shorter one at cf079b8 (-40 and -15 to -9 dBm at typ and fast) was stopped for lack of time with six levels at typ done, and it stays as recorded at 77f1082, before the gain control, whose 30 ohm and 60 ohm series resistors changed the switches' swings. That record (`make compress-sweep`, doc/records/compress_sweep.csv) puts the input 1 dB point at -12.1 dBm in the high range and -11.7 dBm in the low range at typ, and -10.5 and -9.1 dBm at fast. At fast every HBT stays under 1.5 V up to -14 dBm in the high range and -13 dBm in the low range, where Q4 is the first to reach it in both. The two-tone record (`make twotone` at 6968675) is in the model section below.

## Model

lepstep/model.py is a small-signal model written as its equations. Each HBT is a hybrid-pi (gm, r_pi, C_pi, C_mu, r_b, r_e, r_c and the substrate network) with r_b, r_e and r_c thermal noise and base and collector shot noise. Its values are the VBIC operating point that ngspice prints for every npn13G2 of the extracted core at the corner, with the resistances at the device's own temperature. The extraction renumbers HBTs that share their nets, so the model groups them by their base net. The coils come from the values, couplings and loss in netlist/lepstep_coils.spice. Each switch of the range block is the impedance between its nets, measured on the core at 28 GHz in each range (lepstep/model_bench.py), so the tuning branch is the 68 fF capacitor in series with the tuning switch, on in the low range and off in the high range, and the output network is the 25 ohm resistor beside the output switch, then the 280 fF capacitor, with the shunt capacitance of sec and mo. Each kit capacitor and resistor between RF nets is measured alone at 28 GHz, and every wiring capacitor of the extraction that touches an RF net is placed. The input stage, the output stage and the transformer are each reduced to a noisy two-port and cascaded in scikit-rf, which gives S21, S11 and the noise figure from 1 to 60 GHz. vcc and the bias reference nodes are AC ground. The standby devices are off when en is high, and the model leaves them out.

The third-order terms of each HBT group (collector current, base current, base-emitter and base-collector charge) come from its transfer curves, a DC sweep of one device at its own collector-emitter voltage and temperature without self-heating. Each stage's IIP3 follows from the method of nonlinear currents on the whole linear network with the stage's HBTs nonlinear, so its degeneration and the impedances at 2f1 and f1-f2 are in it. The two stages combine as 1/IIP3 = 1/IIP3_in + 1/IIP3_out, referred to the input. The dynamic range is (2/3)(IIP3 - floor) with the floor -174 dBm/Hz + NF + 10 log10(100 MHz).

The model bench of the sign-off run at 1f8f0ba gives, beside the transistors:

| corner | S21 high, model / transistors | S21 low, model / transistors | noise figure high, model / transistors | phase change at 28 GHz, model / transistors |
| --- | --- | --- | --- | --- |
| typ | 15.29 / 15.35 dB | 9.10 / 9.20 dB | 2.20 / 2.37 dB | -3.47 / -4.06 deg |
| slow | 15.90 / 15.87 dB | 9.50 / 9.54 dB | 1.90 / 2.15 dB | -5.42 / -5.96 deg |
| fast | 16.49 / 16.74 dB | 10.36 / 10.60 dB | 1.47 / 1.57 dB | -0.34 / -0.90 deg |
| hot | 13.51 / 13.34 dB | 7.53 / 7.46 dB | 3.17 / 3.43 dB | -6.99 / -7.31 deg |

The model agrees with the transistors within 0.25 dB in both ranges at every corner, and its phase change within 0.6 degrees. Its low-range IIP3 is -4.7 dBm at typ. The output stage dominates it (-3.6 dBm against the input stage's 2.0 dBm at typ in the low range). The transistor two-tone check of the two-tone record was last completed at 49ffcd5, before the gain control (-5.06 and -5.39 dBm at -30 and -25 dBm per tone, 0.3 to 0.6 dB below the model then); its run at 8430d6b passed signoff's 30 minute limit while CI shared the machine, and a rerun at b44c250 was stopped for lack of time after its -30 dBm level, so doc/records/twotone.csv is still the record of 49ffcd5. The records' time-outs are now doubled. Q4 runs at a third of Q3's current density per device, so much of its 28 GHz emitter current flows through its base-emitter capacitance, and that share is nonlinear.

The gain control enters the model through the range block alone. The model bench measures the block's admittances in place on the extracted core at 28 GHz, with tert, the tuning plate, sec and mo as the ports of one sp run, at 41 pin voltages from 0 to vdd, so each switch at each voltage is the impedance that the driver's gate voltage gives it, placed as R with its shunt C when it conducts and as C with its series R when it does not. The cascade at each voltage then gives S21 and its phase against the pin's voltage, beside the sp bench's own at the same voltages. At the steepest step of the transistors' law the model is within 0.12 dB and 2.7 degrees at typ and 0.29 dB and 3.4 degrees at fast (model_control_agreement), and within 0.29 dB over the whole control at every corner (model bench of the sign-off run at 1f8f0ba).

lepstep has no logic: the range driver and the standby inverter are transistors in the core, so there is no logic bench and no OpenROAD flow yet. The gain word of the plan's version 3, step 2, will bring the first (signoff/pending, gain_word).

## Benches

Every bench is a plain ngspice deck in bench/. The whole-circuit decks instantiate lepstep_core and lepstep_coils themselves, so that signoff substitutes the extracted core and renames its labelled inner nets, and they read each stage's current on a zero-volt source in its emitter line. The bias block bench includes its blocks' netlists and judges the schematic. Each deck feeds vcc from the corner's supply through a 0.5 nH, 0.5 ohm bond wire, draws 100 uA out of iref, and drives range through 1 kohm. The figures are computed from the written files by lepstep/post.py, which refuses a truncated or garbled file, a missing node, a NaN, and a log with a failed operating point or 'timestep too small'.

| bench | analysis | figures |
| --- | --- | --- |
| sp | .sp from 1 to 60 GHz in 0.1 GHz steps, both ranges, written as Touchstone | S21 in both ranges, the step, the highest S11, lowest K, highest abs(delta), the least and greatest step and the step's flatness over 26.5 to 29.5 GHz, the phase change between the ranges at 28 GHz and its highest abs over the band, the highest S22 of each range over the band |
| noise | .noise at 28 GHz, both ranges. Each ground pin sits on a bump parameter, next to nothing unless `--at bump=20e-12` gives the package | noise figure in both ranges and its change |
| compress | transient, tones at -40 and -20 dBm, the low range unless range_high is set | gain drop, c1 and Q3 base swings, output stage current at both levels, input stage ac current ratio |
| headroom | transient, both ranges, -20 dBm | highest and lowest Vce over every HBT, c2 swing, output and input stage ac current ratios, and each range switch's highest gate-drain, gate-source and drain-source voltage |
| power | transient from the operating point, both ranges | DC power, each stage's current, the iref pin voltage |
| function | transient, -40 dBm tone, range toggled from vdd to vss at 5 ns, the tone off from 5.1 to 75 ns while the driver moves the gates, 79 ns | tone gain in both ranges and the step |
| bias | operating point of the bias block with both stages and the coils as its load, and an ac test current into each reference node | stage currents, bias current, PMOS saturation margin, each reference node's impedance peak from 10 MHz to 5 GHz over its value at 1 kHz |
| ground | .sp from 1 to 60 GHz, both ranges, in a package: both ports off-chip, each ground pin on its own 20 pH, then one shared inductance swept from 5 to 100 pH | lowest K and highest abs(delta), S21 in both ranges, highest S11, the largest shared inductance that keeps K above 1 |
| ripple | ac from 0.05 to 5 GHz, 1 V of ripple on the supply behind the bond wire, both ranges | transfer from vcc to rf_out at 0.1, 1 and 2.5 GHz and its highest, the output stage's current for 10 mV at 1 GHz |
| coupling | ac analysis of the extracted core, biased, in each range, with a test current into c2, and of the coils with the range block's switches alone | transimpedance from c2 to rf_out in both ranges and the step, the c2 resonance in both ranges, the effective coupling in both states, each coil's Q at 28 GHz |
| en | transient with no tone at a 10 ps step, en falling and rising again, a DC run at iref 100 and 95 uA, and ac runs at 28 GHz at both currents and in standby, both ranges; then a search of the steepest pin voltage (31 points, then 11 points 5 mV apart), the gates' tolerances there, and a transient from standby in the low range with en and range rising together to that voltage | the tolerance on the stage currents and on each gate that 0.5 dB of gain and 5 degrees of phase allow, turn-on and turn-off times in each case, supply current in standby less the iref sink's, S21 in standby |
| standby_overload | transient in standby, both ranges, -5 dBm at 28 GHz | highest Vce over every HBT and each range switch's highest gate-drain, gate-source and drain-source voltage, each refused while it still rises |
| model | command bench (lepstep/model_bench.py): block decks on the extracted core, the fit, the driver's gate voltages and the switches' impedances at 41 pin voltages, and the sp and noise decks for the comparison | model and transistor S21, noise figure and phase change in both ranges, the error, S21 and its phase against the pin's voltage and their error at the steepest voltage, each stage's IIP3 and the cascade's, the dynamic range |
| control_sp | .sp from 1 to 60 GHz and an operating point at 31 pin voltages from 0 to vdd, one deck looping over them | control_flat and its phase, control_monotonic, control_law_error, control_slope, control_phase, control_s11, control_s22, control_k, control_delta, control_current, the pin's input resistance, S21 and its phase at 28 GHz at every voltage |
| control_noise | .noise at 28 GHz at the 31 pin voltages, one deck looping over them | control_nf |
| control_compress | ac search of S21 at 28 GHz at 101 pin voltages, then from reset a transient at -40 and at -20 dBm at each of two levels: the highest voltage 0.5 dB below S21 at vdd and the middle of the steepest step | control_gain_drop, the worse of the two levels |
| control_standby | transient in standby, the pin ramped from 0 to vdd over 200 ns | standby_current_control, the highest supply current less the iref sink's during the ramp |

On the extraction, which simulates every MOS finger as its own device, the en bench, with its runs at the steepest pin voltage and with en and range rising together, took about 22 min a corner and the control compression bench about 15 min a corner in the CI run at b44c250, with eight runs sharing 8 cores; signoff stops a run after 30 min, and in an earlier CI try at 512baea, with the compression record and two scratch decks also on the machine, both benches passed that limit and the run failed. The function bench takes about 4 min a corner alone. `bash .ci/run` on a fresh clone with an empty HOME, with both sign-off runs, the model bench and the eight planted faults, took 70 min 27 s on 8 cores at 1f8f0ba, alone on the machine, against the plan's 30 min; the spec check alone took 53 min and the faults 17 min.

Eight planted faults are patches in tests/faults/, each a slip that a designer could make. Every one changes the schematic and the drawing alike where it touches a drawn block, and signoff rebuilds the drawing with `make draw` before it runs the row that must fail. In the sign-off run at 1f8f0ba seven were caught:

| fault | slip | must fail | caught by |
| --- | --- | --- | --- |
| switch_gate_from_range | the coupling switch's gate resistor fed from the range pin instead of its drive line | gain_step (signoff/lepstep.toml) | gain_step 1.52 dB at fast |
| tuning_switch_from_range | the tuning switch's gate resistor fed from the range pin instead of its drive line, so the tank is retuned in the wrong range | phase_change (signoff/lepstep.toml) | phase_change 21.5 deg at fast |
| driver_degeneration_missing | the driver pair's degeneration resistors left out, both sources on the tail | control_slope (signoff/lepstep.toml) | 28.5 dB/V at slow |
| bias_bypass_missing | xcbypass1 left out of the input stage reference | bias_stability (signoff/lepstep.toml) | 3.14 at fast |
| interstage_cap_small | the interstage capacitor 5 um on a side instead of 12 um | s21_high (signoff/lepstep.toml) | 6.2 dB at hot |
| returns_on_core_ground | Le's and Ls's returns joined to the core's vss in the coil netlist | ground_stability (signoff/lepstep.toml) | 0.57 at fast |
| base_pulldown_missing | xpd1, the input stage reference's pull-down, left out | standby_current (signoff/lepstep.toml) | not caught, a listed miss (Open items) |
| q1_emitter_off_strap | one Q1 half's emitter left off the emitter strap in the drawing | lvs (signoff/lepstep_core.toml) | LVS: 7 npn13g2 in the layout against 6 in the schematic, and vb1 split |

The noise figure follows the IEEE definition. The source is a plain 50 ohm resistor at the circuit temperature and the load is noiseless, so F = 1 + (vn² - 4kTR)/(4kT0R), with vn the input-referred noise density, T the circuit temperature and T0 = 290 K.

## Open items

signoff/pending lists what is not met or not built, and CI prints it, so both configurations' last lines are SIGNOFF OPEN and SIGNOFF PASS. coupling_shorted is the stretch row that four recorded attempts show out of reach (Coupling reached, above). safe_input is the fourth design review's goal of -12 dBm of safe input in both ranges: every HBT stays under 1.5 V at fast up to -14 dBm in the high range and -13 dBm in the low range in the last compression record, with Q4's collector swing at c2 setting both, and no attempt to raise it has been made yet. standby_current_goal and turn_on_goal are the standby figures' goals of 5 uA at typ and 20 ns, not reached and not yet attempted: the tuning plate's bias divider and the cascode node's sink set the standby current, and the reference loops' overshoot the turn-on time. The gain control brings six more. control_law_error_goal (0.3 dB) is not reached after the three attempts of the failure note 'The law's ends moved with temperature'; control_slope_goal (8 dB/V) and control_phase_goal (3 degrees) are not reached and not yet attempted on their own. phase_change_goal (5 degrees) and step_flatness_goal (0.5 dB), which version 2 met, are no longer reached at slow and hot, since the 30 and 60 ohm resistors that keep the control monotonic moved the low range; no retune for them has been attempted. driver_rail_current is the plan's bound of 1 uA for the driver with the pin at a rail: it draws about 46 uA at any pin voltage, since nothing parks its pair and generators at the rails, and no such circuit has been designed. coil_tolerance, gain_word and integrator_views are the parts of version 3 not built yet: the coil tolerance of step 1, the digital gain word of step 2 and the integrator's views of step 3. The planted fault base_pulldown_missing is a listed miss. Without xpd1 the input stage reference drains through its own HBT, slower than through the pull-down but well inside turn_off's 50 ns, and it settles near the same standby current, so no limit of the specification tells the two apart and the design is not weakened so that one would. In the sign-off run its en bench refuses the run, because the standby current still falls at the end of its window, and signoff counts that as no value rather than a failed row. The crossed corners of the specification's ranges were last run at f6770ac, before the ranges were retuned and the output matched, and have not been run on this design. The --release runs were made on the design before the noise retune and have not been rerun; --release cannot pass while these rows stand open. signoff runs no antenna rules on the drawn core. The design history is in Design failures (doc/failures.rst) and the review in Design review (doc/design_review.rst).
