Design review
=============

The plan was reviewed before any design work by three independent passes that read only the specification and the plan, and a second review later added two cases. Each case below held for the plan. The table gives the failing case, its severity, the fix taken here and the test or run that covers it in this tree.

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
     - L3 (200 pH) and k(p,3) = k(s,3) = 0.58 are sized by the 28 GHz step at fixed high-range tuning. The shorted coupling reached (0.56) is reported in the README.
     - coupling bench rows coupling_step, coupling_open and the stretch row coupling_shorted, then gain_step, gain_step_mismatch and function at every corner.
   * - 2
     - Q3 is overdriven at -20 dBm in the low range, with about 100 mV at its base and no degeneration.
     - binding row
     - Le2 (150 pH) degenerates Q3, the gain is held near 18 dB by a load across L1, and Q3's current at both levels is printed.
     - compress bench at every corner: gain_drop with c1_swing_v, q3_base_swing_v, q3_current_small_ma and q3_current_large_ma.
   * - 3
     - A 3 mA output stage cannot carry the -20 dBm output current in the high range.
     - binding row
     - The output stage carries 5 mA (two Nx=10 for Q3, three Nx=10 for Q4) and the gain is bounded near 19 dB at fast.
     - headroom bench at fast: vce_peak with c2_swing_high_v and q4_ac_ratio_high, and the compress bench at fast.
   * - 4
     - Q1's added base-emitter capacitance was sized at typ only, so its ac current at -20 dBm reaches 0.75 of its bias at fast.
     - binding row
     - Q1 is two Nx=10 devices with 60 fF added. Its ac current is 0.34 of its bias at typ and 0.40 at fast.
     - compress bench (q1_ac_ratio) and headroom bench (q1_ac_ratio_high) at fast, noise bench at hot (nf_high).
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
     - No configuration judges the extracted core, so an LVS mismatch or the wiring capacitance at c1 and c2 could pass on the schematic.
     - binding rows
     - Not built yet. Once the core is drawn, a configuration of kind analog for lepstep_core carries every binding row and the model's agreement, with benches that join the extracted core to lepstep_coils.
     - signoff/pending, core_layout.
   * - 11
     - iref was described as sunk into the pin, while the PMOS diode behind it conducts only when current is drawn out. A source pushing current in leaves the amplifier unbiased.
     - function
     - The port table and the benches state that an external sink draws 100 uA out of iref to gnd, with the pin about one PMOS Vgs below vcc.
     - project row iref_pin (power bench) at every corner. The power bench with 100 uA pushed into the pin, run once at typ outside CI, gave 66 nA in each stage and the pin 0.85 V above vcc, which fails iref_pin and dc_power.

The sizing has moved from the plan in two places since the review: Le2 is 150 pH rather than 0.2 to 0.4 nH, and a 420 ohm load lies across L1. Both are recorded with their reasons in doc/failures.rst. They have not had an independent review yet, which is listed in signoff/pending.
