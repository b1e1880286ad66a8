Design review
=============

The plan was reviewed before any design work by three independent passes that read only the specification and the plan (cases 1 to 9). The landed schematic design was reviewed in a second round (cases 10 to 15), and the layout plan in a third (cases 16 to 20). Case 21 was found when the port table was checked against the bias block. Cases 22 to 28 are findings 21 to 26 and 30 of the fourth and fifth review rounds, on the signed-off design. Cases 29 to 34 are findings 27 to 29 of the fifth round and 32 to 34 of the sixth, taken with the phase-held ranges, case 35 is finding 31, taken with standby, and cases 36 to 40 are findings 36 to 40 of the seventh round, taken with the gain control. Each case below held for the design as it then stood. The table gives the failing case, its severity, the fix taken here and the test or run that covers it in this tree.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - An effective coupling of 0.3 with the switch shorted needs k(p,3)·k(s,3) of 0.57 or more, moves the c2 tank to about 45 GHz and gives a 14 to 21 dB step against the binding 4 to 8 dB.
     - binding row
     - L3 (200 pH) and k(p,3) = k(s,3) = 0.64 are sized by the 28 GHz step at fixed high-range tuning. The shorted coupling reached (0.52) is reported in the README and the datasheet, and three recorded attempts at higher k show 0.3 out of reach (doc/failures.rst, Shorted coupling out of reach).
     - coupling bench rows coupling_step, coupling_open and the stretch row coupling_shorted, then gain_step, gain_step_mismatch and function at every corner.
   * - 2
     - Q3 is overdriven at -20 dBm in the low range, with about 100 mV at its base and no degeneration.
     - binding row
     - Le2 (150 pH) degenerates Q3, the gain is held near 18 dB by a load across L1, and Q3's current at both levels is printed.
     - compress bench at every corner: gain_drop with c1_swing_v, q3_base_swing_v, output_current_small_ma and output_current_large_ma.
   * - 3
     - A 3 mA output stage cannot carry the -20 dBm output current in the high range.
     - binding row
     - The output stage carries 5 mA (two Nx=10 for Q3, three Nx=10 for Q4) and the gain is bounded near 19 dB at fast.
     - headroom bench at fast: vce_peak with c2_swing_high_v and output_ac_ratio_high, and the compress bench at fast.
   * - 4
     - Q1's added base-emitter capacitance was sized at typ only, so its ac current at -20 dBm reaches 0.75 of its bias at fast.
     - binding row
     - Q1 is two Nx=10 devices with 60 fF added. Its ac current is 0.34 of its bias at typ and 0.40 at fast.
     - compress bench (input_ac_ratio) and headroom bench (input_ac_ratio_high) at fast, noise bench at hot (nf_high).
   * - 5
     - Q1 keeps only 0.37 to 0.38 V at slow under swing with a Nx=4 cascode.
     - binding row
     - Q2 is one Nx=10 device and its base sits within 10 mV of vcc through a 28 um rsil.
     - headroom bench at slow: vce_headroom.
   * - 6
     - The reference legs cannot be fed from 100 uA through npn mirrors.
     - function
     - An sg13_lv PMOS multiplier copies iref into one leg for each stage.
     - power bench stage currents at every corner, bias bench (bias_saturation), and the crossed-corner run with iref 10% off, made outside CI (doc/failures.rst).
   * - 7
     - Self-heating makes the mirror copy 7.5% low at slow.
     - accuracy
     - The multiplier ratio (51:10) is set from the self-heated operating point.
     - project row input_stage_current at typ.
   * - 8
     - The noise bench counted the wrong noise: a noisy load, a source resistor with temp=, or a port's noiseless resistance.
     - binding row
     - A plain source resistor at the circuit temperature, a noiseless load, and F = 1 + (vn² - 4kTR)/(4kT0R).
     - pytest pad cases through ngspice: 6 dB at 290 K, -40 C and 85 C, and 10 dB (tests/test_noise.py).
   * - 9
     - A stalled or truncated transient could leave an earlier run's value or read the settling part.
     - binding row
     - Each range and level writes its own file, and the readers refuse truncation, a missing node, NaN, 'timestep too small' and a failed operating point.
     - pytest reader and worst-case cases (tests/test_readers.py, tests/test_worst.py).
   * - 10
     - The low range is a detuned amplifier. Across 26.5 to 29.5 GHz the step runs from 7.3 to 5.3 dB at typ, and the range change turns S21's phase by 32 to 43 degrees at 28 GHz, which a phased-array user calibrates per range.
     - accuracy
     - The sp bench runs in 0.1 GHz steps and prints the least and greatest step over 26.5 to 29.5 GHz, the change of S21's phase between the ranges at 28 GHz and the highest S22 in each range. These are figures, not rows. At typ the step runs from 5.70 to 7.07 dB across the band and the phase turns by -32 degrees (`signoff sim signoff/lepstep.toml sp --corner typ`).
     - the sp bench at every corner in CI, and tests/test_rf.py for the band functions.
   * - 11
     - The highest safe RF input is not stated. At -13 dBm in the high range Q4's collector-emitter voltage passes BVceo.
     - rating
     - `make compress-sweep` records the gain and every HBT's peak Vce from -40 to -5 dBm in both ranges at typ and fast. At fast every HBT stays under 1.5 V up to -15 dBm in the high range and -12 dBm in the low range, with Q4 the first to cross.
     - `make compress-sweep`, outside CI, run at ef71a9f (doc/records/compress_sweep.csv).
   * - 12
     - The step has little mismatch margin at fast, where 3 sigma of the seeds at typ would reach 8.2 dB.
     - binding row
     - The step is centred on the extraction by the c2 tuning capacitor (4 um) and k(p,3) = k(s,3) = 0.64, with three recorded attempts.
     - 30 seeds at typ, fast and hot on the extraction, outside CI, in doc/failures.rst (Step off centre on the extraction), then gain_step at every corner and gain_step_mismatch.
   * - 13
     - The reference emitter resistors copy a coil loss that a drawn coil does not have at DC, so on silicon both stages would run 8 to 10% high.
     - accuracy
     - Each coil has its spiral's DC resistance and a skin-loss ladder for the rest of its Q, and the reference emitter resistors are ten times the DC resistance of each emitter path, coil and wires.
     - coupling bench (q_lg to q_l3, each 15 at 28 GHz) and the power bench with input_stage_current at typ.
   * - 14
     - No row shows that the bias references are stable. Without the bypass capacitor a reference loop peaks 1.7 to 2.8 times between 0.25 and 0.53 GHz and every row still passes.
     - stability
     - The bias bench drives each reference node with its own ac test current and prints its highest impedance from 10 MHz to 5 GHz over its value at 1 kHz. The bias_stability row holds it under 1.15, the peak of a two-pole loop at 60 degrees of phase margin. With the bypass capacitors the ratio stays under 1 at every corner (0.90 at hot to 0.996 at fast), since the impedance falls from 10 MHz on.
     - bias_stability at every corner, and the planted fault bias_bypass_missing (xcbypass1 out of the schematic and the drawing), which the faults check of signoff/lepstep.toml catches in CI at 1.75 (hot) to 3.12 (fast).
   * - 15
     - The output stage runs past its current budget at fast, and Q4 keeps 0.37 to 0.38 V at the crossings of fast process with 85 C or wcs passives with bcs HBTs.
     - headroom, not bound
     - The specification binds 0.4 V at slow only, but the case grew on the extraction (0.33 V). Le2 was raised from 150 to 200 pH, which holds the c2 swing and the output stage's ac current (0.66 of its bias at fast, on the e2 line), and every HBT keeps at least 0.42 V at every crossing.
     - crossed-corner runs on the extraction, outside CI, in doc/failures.rst (Q4 headroom at the crossed corners).
   * - 16
     - Both configurations would list lepstep_core with only its own file, so LVS and extraction stop on the missing block subcircuits, and the block benches lose theirs.
     - function
     - The core's schematic key lists the core file and its four block files. The bias and coupling benches include their block's netlist and say in their rows that they judge the schematic.
     - signoff/lepstep_core.toml (lvs, pex) and signoff/lepstep.toml, whole, in CI.
   * - 17
     - Inner probes under the lepstep wrapper and the device currents of merged HBTs would not survive extraction, so the headroom, compress, power and function benches would fail.
     - function
     - Each deck instantiates lepstep_core and lepstep_coils, reads the stage currents on zero-volt sources in the e1 and e2 lines, and probes nets that are labelled in the core's top cell. The table reader takes a probe under its flattened name.
     - every bench at every corner on the extraction in CI, and tests/test_readers.py for the flattened names.
   * - 18
     - The first planted fault patched the schematic only, which the extraction would not see, and a patch to the Magic script is not redrawn without a build.
     - coverage
     - The switch fault patches the switch's schematic and its drawing alike, and each fault that touches the drawing rebuilds it with make draw. A third fault leaves one Q1 half's emitter off the strap.
     - faults check of both configurations in CI: switch_gate_from_range fails spec:gain_step, bias_bypass_missing spec:bias_stability, interstage_cap_small spec:s21_high, and q1_emitter_off_strap fails lvs.
   * - 19
     - A clean clone has no layout, since the GDS is built into build/, and the new locked file would fail the lock check until copied.
     - function
     - The locked file is copied, make test depends on make draw, and CI checks Magic, netgen and KLayout before it runs.
     - .ci/run on a clean clone with a copy of the shared folder beside it.
   * - 20
     - A 19 pH wire at c2, in series with Lp but not coupled to L3, moves the step by about 1 dB unseen.
     - binding row
     - Each connection between the core and a coil and each coil's return is its own uncoupled wire in netlist/lepstep_coils.spice, sized from the drawn length and width, and the coils are shortened by their wires. The step is centred with them in.
     - gain_step at every corner, and the run with the c2 wire 50% high and low in doc/failures.rst.
   * - 21
     - iref was described as sunk into the pin, while the PMOS diode behind it conducts only when current is drawn out. A source pushing current in leaves the amplifier unbiased.
     - function
     - The port table and the benches state that an external sink draws 100 uA out of iref to gnd, with the pin about one PMOS Vgs below vcc.
     - project row iref_pin (power bench) at every corner. The power bench with 100 uA pushed into the pin, run once at typ outside CI on the schematic, gave 66 nA in each stage and the pin 0.85 V above vcc, which fails iref_pin and dc_power.
   * - 22
     - Finding 21: every figure was simulated on an ideal ground, because ngspice maps a node named gnd to node 0 even as a subcircuit port. With one shared 20 pH return in a package the lowest Rollett K is -0.20 at 22 GHz.
     - stability
     - The ground port is vss in every netlist, label and bench; a 1 ohm resistor in series with vss now moves S21 and K (doc/failures.rst, Ground was ideal by construction). Le returns on its own pin vss_in and the secondary Ls on vss_out, and the datasheet and README give the return rules.
     - project rows ground_stability and ground_stability_delta (ground bench, both ports off-chip, 20 pH on each ground pin) at every corner, the figure shared_bump_max_ph, and the planted fault returns_on_core_ground, which fails ground_stability.
   * - 23
     - Finding 22: the datasheet's absolute maximum RF input printed the low range's figure, and the high range's Q4 reaches 1.5 V at -15 dBm at fast.
     - documents
     - The generator takes the lower of both ranges. The goal of -12 dBm in both ranges is not reached: -15 dBm in the high range and -12 dBm in the low range at ef71a9f, and -14 and -13 dBm on the phase-held ranges at d1fb170. It stands in signoff/pending with its best figure.
     - tests/test_datasheet.py (safe input in both orders of unequal values) and the compression record (make compress-sweep, doc/records/compress_sweep.csv).
   * - 24
     - Finding 23: the 60 fF capacitor across Q1's base and emitter cost about 0.85 dB of noise figure and 1.2 dB of S21 at hot for a linearity it no longer needed.
     - binding row
     - The capacitor is removed, Lg, Le and L1 are retuned, and Q3's headroom is held by a 250 ohm c1 load and a 12 um interstage capacitor (doc/failures.rst, Base-emitter capacitor cost noise it no longer bought). Q2 makes 11.8% of the output noise at hot in the high range and is left at Nx=10 (README, Design).
     - nf_high, s21_high, s11, gain_drop, vce_peak and vce_headroom at every corner they bind, in the sign-off run, and a copy of its noise deck at hot with each device's contribution printed.
   * - 25
     - Finding 24: the datasheet named the hot corner as tt.
     - documents
     - The corner table is read from the limits file.
     - tests/test_datasheet.py, from tests/cases/corners.limits.toml.
   * - 26
     - Finding 25: 0.5 nH of bond wire against the supply decoupling rang near 2.5 GHz, with a ripple transfer of -12.3 dB to rf_out.
     - supply
     - The north decoupling pair reaches vcc through a 29 ohm rppd each (doc/failures.rst, Bond wire rang against the supply decoupling). The 1 mA per 10 mV of output stage current at 1 GHz is left as a known limit.
     - project row supply_ripple (ripple bench) at every corner, with the transfer at 0.1, 1 and 2.5 GHz printed, and tests/test_ripple.py.
   * - 27
     - Finding 26: a fresh machine had no install step, and make checked MODE, CORNER and TEMP only after drawing, emptying a run folder on a bad TEMP.
     - function
     - The simulating targets install requirements.txt once, make checks its arguments at parse time with a one-line error, and each long target prints its run time.
     - tests/test_make.py (bad MODE, CORNER and TEMP leave build/ as it was), and .ci/run with an empty HOME on a clean clone.
   * - 28
     - Finding 30: the ground row as first written, with the rf_out load on the chip's ground, could not fail, since an inductance in series with one port leaves K unchanged.
     - coverage
     - The ground bench returns both ports off-chip and puts each ground pin on its own 20 pH.
     - ground_stability at every corner, and the planted fault returns_on_core_ground, which joins Le's and Ls's returns to vss and fails it.
   * - 29
     - Finding 27: no lossless output match meets -10 dB in both ranges, since the two ranges' output impedances at 28 GHz lie 0.78 to 0.88 apart over the corners, where -10 dB in both needs 0.58 or less.
     - binding row
     - The match switches with the range (Design failures, No lossless match served both ranges). A 167 ohm load across the primary lowers and steadies the high range's output, the range block puts a 25 ohm rppd in series with the secondary in the low range and shorts it with an 80 um switch in the high range, and a 280 fF capacitor in the drawn core is the series match and rf_out's DC block.
     - project rows s22_high and s22_low (sp bench) at every corner, and the output switch's voltages in switch_stress.
   * - 30
     - Finding 28: with only typ centred, the phase change fails at slow and hot, since the high range's tank is mostly Q4 and wiring and the retuned low range's about half MIM, so a MIM corner detunes the low range alone.
     - binding row
     - Lp is cut from 250 to 150 pH, so that the fixed 59 fF capacitor and the 68 fF tuning capacitor carry most of both tanks, and the tuning switch is 20 um (about 25 ohm), so that the low range's Q falls near the high range's and a MIM corner turns both phases alike (Design failures, A low-resistance tuning switch turned the phase with the MIM corner; Half the tank in fixed MIM did not hold the phase).
     - project rows step_flatness and phase_change (sp bench) at every corner, and the planted fault tuning_switch_from_range, which fails phase_change.
   * - 31
     - Finding 29: the off tuning switch, with its capacitor's lower plate at vcc, would see about 1.74 V against its 0 V gate at fast and -20 dBm.
     - reliability
     - The plate sits at vcc/2 through two rhigh resistors of about 100 kohm and a 20 kohm rppd, and the tuning and coupling gates float behind 4.7 kohm so that they follow their drains.
     - project row switch_stress (headroom bench) at fast, on the highest gate-drain, gate-source and drain-source voltage of each of the three switches in both ranges.
   * - 32
     - Finding 32: the input was matched on an ideal vss_in. In the package, 20 pH on each ground pin in series with Le raised S11 from -12.7 to -10.2 dB at fast.
     - binding row
     - Le is 78 pH, so that Le and the bump together keep S11 under -10 dB on both grounds (Design failures, The package's bump moved the input match). The datasheet gives S21, S11 and the noise figure with and without the bumps, and its return rules name the 20 pH that Le assumes.
     - project row s11_package (ground bench) at every corner beside s11 on the ideal ground, and the noise bench with --at bump=20e-12, which make datasheet runs.
   * - 33
     - Finding 33: make compress refused the high range, where Q4 sets the safe input.
     - function
     - The compression bench takes a range_high parameter, and make compress MODE=high sets it. The locked gain_drop row stays on the low range.
     - tests/test_make.py (the commands of make compress in both ranges).
   * - 34
     - Finding 34: the coupling bench tuned c2 with a tank of its own, which peaked at 28 GHz where the design's peaked near 30 GHz, and its coupling_step read 4.56 dB at slow where gain_step read 6.27 dB.
     - coverage
     - The bench drives a test current into c2 of the extracted core in each range, with the core's fixed capacitor, tuning branch, output network and wiring in place, and its k tests use the range block's switches (Design failures, The coupling bench judged a tank of its own).
     - coupling_step (coupling bench) beside gain_step at every corner, in the README's results.
   * - 35
     - Finding 31: judging the turn-on with a 28 GHz tone at a 0.5 ps step would take about 45 minutes a corner on the extraction, past the CI budget.
     - coverage
     - The en bench was timed first. It judges turn_on and turn_off from a transient with no tone at a 10 ps step, by the stage currents and the reference nodes against a tolerance taken from ac runs at two stage currents, in about 2 minutes of CPU a corner on the extraction. The tone's settling is a record outside CI (make turn-on).
     - project rows turn_on and turn_off (en bench) at every corner, the turn-on record at typ, and CI's wall time in the README.
   * - 36
     - Finding 36: with the pin specified as a CMOS input (low below 0.3·vcc, high above 0.7·vcc), the step must fit in 0.57 V at hot, and a 6 dB/V law would leave 3.43 dB between the logic levels, which fails gain_step. The benches drove the pin only at the rails.
     - binding row
     - The driver holds every gate at its range state below 0.15·vcc and above 0.85·vcc, and the control sweep judges the gain and phase there against the rails.
     - project rows control_flat and control_flat_phase, and control_slope, at every corner (control_sp bench).
   * - 37
     - Finding 37: with the gates tied to the pin, the gain at 0.6·vcc was 0.68 dB below the high range at slow and 3.21 dB at fast, because the switches follow their gate voltage less threshold.
     - function
     - Each gate is a diode-connected replica of its switch plus a resistive overdrive, fed by a current that a degenerated pair sets from the pin against a vcc divider, so the law follows each switch's threshold and is ratiometric to vcc. The law is judged against each corner's own ends.
     - project row control_law_error at every corner (control_sp bench).
   * - 38
     - Finding 38: the half-on coupling and tuning switches absorb the most power near the tertiary's 35 ohm and the capacitor's 84 ohm, so the gain dipped 0.5 to 1.0 dB below the low range before ending there, and the two branches turned the phase by +26 and -24 degrees at fast.
     - binding row
     - A 30 ohm resistor in series with the coupling switch and 60 ohm with the tuning switch keep each branch on the monotonic side of its loss peak, and both gates share one law so their phases cancel (Design failures, The half-on switches dipped the gain). The laws were designed from single-gate sweeps at every corner, kept as a record.
     - project rows control_monotonic and control_phase at every corner, and the record make gate-sweep (doc/records/gate_sweep.csv).
   * - 39
     - Finding 39: turn_on read the stage currents and bias nodes with range at vdd, where the gate barely moves the gain, so a driver that settles in 150 ns would pass.
     - coverage
     - The three gate nets are labelled in the core's top cell. The en bench finds the steepest pin voltage itself, takes a gate tolerance from ac runs there, and also runs en falling and rising at that voltage and with en and range rising together from the low range in standby. The driver's bias comes from the bias block's multiplier, so it starts with the stages.
     - project row turn_on at every corner (en bench), with turn_on_steepest_ns and turn_on_together_ns.
   * - 40
     - Finding 40 (minor): the gain drop at -20 dBm is worst where the switches start to conduct, not at the steepest voltage alone, and the inverters drew 70 to 117 uA at their trip point, not at vdd/2 where standby was to be measured.
     - coverage
     - The compression bench finds both voltages itself, the one where the gain first falls 0.5 dB below the high range and the steepest one, and the standby bench ramps the pin slowly from vss to vdd with en low.
     - project rows control_gain_drop (control_compress bench) and standby_current_control (control_standby bench).

The two sizing changes from the plan, Le2 of 150 pH rather than 0.2 to 0.4 nH and the 420 ohm load across L1, were found sound in the second round. Le2 has since returned to 200 pH, inside the plan's range, to hold Q4's headroom on the extraction. The reasons for each are in doc/failures.rst.
