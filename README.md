# lepstep

lepstep is a two-range low-noise amplifier for the 28 GHz receive channel of a 5G phased-array element on IHP SG13G2. Two cascode npn13G2 stages give about 18 dB of gain in the high range. A third coil lies under the output transformer, and an sg13_lv switch shorts it in the low range, which lowers the effective coupling and detunes the primary, so the 28 GHz gain steps down by about 6.5 dB. The input stage is a cascode, so the change of load behind it reaches neither the input match nor the noise figure.

```
                          vcc                              vcc
                           |                                |
                           L1 || rc1                        Lp ::: Ls ---- rf_out
                           |                                |   :::
 rf_in -- Lg --| lepstep_input |--- c1 ---| lepstep_output  |   L3 --- tert --| lepstep_switch |--- range
               |  Q1 + Q2      |          |  Q3 + Q4        |
                     |   ^                    |   ^
                     Le  | vb1                Le2 | vb2
                     |   +----| lepstep_bias |----+
                    gnd              |
                                   iref
```

The coils are lumped coupled inductors with a Q of 15 at 28 GHz, each with its series loss. They lie outside the core, which holds both stages, the switch, the bias and their resistors and capacitors. The core is not drawn yet, so every figure below is from the schematic netlists with estimated wire loads.

## Results

All figures are from `signoff run signoff/lepstep.toml` on this tree (the schematic netlists, typical corner: tt, 1.5 V, 27 C) unless the row names another run. The worst case over the four corners is given where the limit binds every corner.

| figure | typ | worst over corners | limit |
| --- | --- | --- | --- |
| S21 at 28 GHz, high range | 17.9 dB | 16.0 dB (hot) | at least 12 dB |
| gain step at 28 GHz | 6.5 dB | 5.4 to 7.3 dB | 4 to 8 dB |
| gain step, 30 mismatch samples at typ | 6.0 to 7.1 dB | | 4 to 8 dB |
| noise figure at 28 GHz, high range | 2.73 dB | 3.96 dB (hot) | at most 4.5 dB |
| noise figure change between ranges | 0.08 dB | | at most 0.5 dB (stretch) |
| highest S11, 26.5 to 29.5 GHz, both ranges | -16.3 dB | -11.9 dB (fast) | at most -8 dB |
| lowest Rollett K, 1 to 60 GHz | 84 | 59 (fast) | above 1 |
| highest abs(delta), 1 to 60 GHz | 0.874 | 0.874 (typ) | below 1 |
| gain drop at -20 dBm, low range | 0.19 dB | 0.27 dB (slow) | at most 1 dB |
| peak collector-emitter voltage, -20 dBm | | 1.25 V (fast) | below 1.5 V at fast |
| lowest collector-emitter voltage, -20 dBm | | 0.43 V (slow) | at least 0.4 V at slow |
| DC power | 16.8 mW | | at most 20 mW at typ |
| whole-circuit tone gain, high range (transient) | 17.9 dB | | at least 12 dB at typ |
| whole-circuit tone step after the range pin toggles | 6.5 dB | 5.4 to 7.2 dB | 4 to 8 dB |
| model S21 against the transistors | not built | | within 1 dB |
| IIP3, low range (model) | not built | | at least -10 dBm (stretch) |

![S11 and S21 of both ranges at the typical corner](doc/sp_typ.png)

The plot is made by `make plots` (scripts/plot_sp.py) from the sp bench at the typical corner.

### Coupling reached

The specification asks for an effective coupling of about 0.7 with the switch open and 0.3 with it shorted. The coupling bench (`signoff sim signoff/lepstep.toml coupling --corner typ`) reads 0.72 open and 0.56 shorted, and the sign-off run gives 0.72 and 0.56 to 0.57 over the corners. In the lumped three-coil network a shorted coupling of 0.3 needs k(p,3) and k(s,3) of about 0.78 each. That removes over half of the primary inductance and moves the c2 tank from 28 to about 44 GHz, so the step would be about 15 dB and break the binding 4 to 8 dB row. L3 (200 pH) and its couplings (0.58 each) are therefore sized by the 28 GHz step at fixed high-range tuning. The shorted coupling is kept as a stretch row (coupling_shorted) that is printed as missed and gates nothing.

## Ports

| port | direction | description |
| --- | --- | --- |
| rf_in | input | 50 ohm RF input, DC blocked inside the core |
| rf_out | output | 50 ohm RF output, DC grounded through the secondary |
| vcc | supply | 1.425 to 1.575 V |
| gnd | supply | ground and substrate |
| range | input | CMOS level. High selects the high range, low the low range |
| iref | input | bias reference. An external sink draws 100 uA out of the pin to gnd, and the pin sits about one PMOS Vgs (0.55 to 0.64 V) below vcc |

Note that iref must sink current. A source that pushes current into the pin holds it at vcc, the PMOS multiplier turns off and both stages lose their bias. The project row iref_pin holds the pin between 0.3 and 1.0 V below vcc at every corner.

## Design

**Input stage.** Q1 is two npn13G2 devices of Nx=10 in parallel at 2.5 mA each, which halves the base resistance of a single device, the largest noise source of the first cut. A 60 fF cap_cmim across its base and emitter lowers the effective fT, so that Q1's ac current at -20 dBm stays near 0.35 of its bias. Le (120 pH) sets the input resistance and Lg (250 pH) with the 480 fF DC block resonates the input. Q2 is one Nx=10 cascode with its base within 10 mV of vcc. A 420 ohm rppd across L1 (200 pH) holds the gain near 18 dB.

**Output stage.** Q3 is two Nx=10 devices with 150 pH of emitter degeneration (Le2), and Q4 is three Nx=10 devices. Q4 runs at a low current density so that its lower Vbe leaves Q3 its collector-emitter headroom at -40 C. The primary (250 pH) is tuned near 28 GHz by a 45 fF cap_cmim at c2 and the transistor capacitance, and the 200 pH secondary drives rf_out with k(p,s) = 0.7.

**Coupling switch.** A 64 um sg13_lv_nmos shorts L3 to gnd in the low range. Its gate is fed through a 4.7 kohm rppd from a minimum CMOS inverter on vcc, whose input is the range pin. The switch measures 7.7 ohm on and 31 fF off at typ.

**Bias.** iref feeds a diode-connected sg13_lv_pmos that copies it 5.1 times into one reference leg for each stage. Each leg feeds a diode-connected npn13G2 at the current density of its RF device, with a 15 kohm rsil from its collector to its base, a 1.5 kohm rsil to the RF base, and an rsil in its emitter at ten times the series loss of the stage's degeneration coil. The block draws 1.12 mA, and the input stage carries 5.02 mA at typ.

## Use

The tools this project needs are ngspice 45 with OSDI, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with the packages in requirements.txt (numpy, scipy, scikit-rf, pytest), and `signoff`, the sign-off command that runs the benches at every corner and holds each figure to the specification. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. While rows stand in signoff/pending, the run ends in SIGNOFF OPEN.

```
make sim MODE=high CORNER=typ     # S-parameters from 1 to 60 GHz and the 28 GHz noise figure
make test                         # pytest, then signoff run signoff/lepstep.toml
```

`make sim` takes MODE=high or low, CORNER=typ, slow, fast or hot, and TEMP in degrees C to override the corner's temperature. It leaves the Touchstone file in build/sim/. `make compress MODE=low` prints the gain drop at -20 dBm. The targets compress-sweep, layout, model, twotone and datasheet are not built yet and stop with a message that names what is missing.

## Benches

Every bench is a plain ngspice deck in bench/. Each feeds vcc from the corner's supply through a 0.5 nH, 0.5 ohm bond wire, draws 100 uA out of iref, and drives range through 1 kohm. The figures are computed from the written files by lepstep/post.py, which refuses a truncated or garbled file, a missing node, a NaN, and a log with a failed operating point or 'timestep too small'.

| bench | analysis | figures |
| --- | --- | --- |
| sp | .sp from 1 to 60 GHz in 0.5 GHz steps, both ranges, written as Touchstone | S21 in both ranges, the step, the highest S11, lowest K, highest abs(delta) |
| noise | .noise at 28 GHz, both ranges | noise figure in both ranges and its change |
| compress | transient, low range, tones at -40 and -20 dBm | gain drop, c1 and Q3 base swings, Q3 current at both levels, Q1 ac current ratio |
| headroom | transient, both ranges, -20 dBm | highest and lowest Vce over every HBT, c2 swing, Q4 and Q1 ac current ratios |
| power | transient from the operating point, both ranges | DC power, each stage's current, the iref pin voltage |
| function | transient, -40 dBm tone, range toggled at 5 ns | tone gain in both ranges and the step |
| bias | operating point of the bias block with replicas of both stages | replica currents, bias current, PMOS saturation margin |
| coupling | ac analysis of the coils and the switch with a current into c2 | transimpedance in both ranges, the step, the effective coupling in both states, the c2 resonance |

The noise figure follows the IEEE definition. The source is a plain 50 ohm resistor at the circuit temperature and the load is noiseless, so F = 1 + (vn² - 4kTR)/(4kT0R), with vn the input-referred noise density, T the circuit temperature and T0 = 290 K.

## Open items

signoff/pending lists what is not met or not built. At this stage these are the Python model and its agreement row, the drawn and extracted core with its configuration of kind analog, the second and third planted faults, the long records, and the crossed-corner cases that miss a row. The design history is in doc/failures.rst and the review of the plan in doc/design_review.rst.
