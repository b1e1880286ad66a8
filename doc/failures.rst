Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from the whole circuit or the named block bench in ngspice, run through scratch copies of the benches at the named corner while sizing, unless the entry names the sign-off run.

Coil loss moved the bias
------------------------

With the coils' series loss in the emitters (1.4 ohm in Le, 3.5 ohm in a 300 pH Le2), Q1 ran at 4.56 mA and Q3 at 3.84 mA at typ, because the mirror references had no matching drop. Each reference was given an rsil in its emitter at ten times the series loss of its stage's coil, which brought both stages to 5.02 mA at typ (power bench, schematic). The next entry replaces that loss.

Coil loss copied a DC drop the metal lacks
------------------------------------------

Each coil's loss was a series resistor sized for a Q of 15 at 28 GHz, so Le dropped 7 mV and Le2 9 mV of DC, and each reference emitter resistor copied that drop. A drawn top-metal spiral has about 0.2 to 0.3 ohm at DC, so on silicon both stages would have run 8 to 10% high. Each coil now has its spiral's DC resistance (1.8 ohm per nH) in series and a skin-loss ladder (a resistor of twice the remaining loss across an inductor of equal reactance at 28 GHz) that makes up the rest of the Q and carries no DC. The coupling bench prints a Q of 15.0 for every coil at typ. The reference emitter resistors are now ten times the DC resistance of each emitter path, coil and wires. With the floorplan's wire estimates they were 2.5 and 3.1 ohm and the input stage carried 5.03 mA at typ (power bench, schematic). With the drawn wires and Le2 of 200 pH they are 3.0 and 4.5 ohm, and the input stage carries 5.04 mA on the extraction.

Wires diluted the transformer coupling
--------------------------------------

With each core-to-coil connection and each coil return drawn in as its own uncoupled inductor (0.55 pH per um of 5 um TopMetal2, lengths from the floorplan), the effective coupling from c2 to rf_out fell from 0.72 to 0.62 with the switch open, below the 0.65 of the coupling_open row, and the step fell to 5.3 dB at typ once k(p,s) was raised alone. k(p,s) is now 0.79 between the coils (0.70 effective). The wire lengths were then replaced by the drawn ones, and the step was centred on the extracted core (next entry).

Step off centre on the extraction
---------------------------------

The first extraction, with the drawn wire lengths in the coil netlist and the 5.5 um tuning capacitor, put the high-range peak at 27 GHz and the step at 4.55 dB at typ, because about 17 fF of drawn wiring sits at c2. Each attempt below was run with the sp bench on the extraction, nominal at each corner and with the 30 fixed mismatch seeds at typ, fast and hot (`signoff sim signoff/lepstep.toml sp --corner C --samples 30`).

.. list-table::
   :header-rows: 1

   * - attempt
     - nominal step, typ / fast / hot
     - 30 seeds
     - result
   * - tuning capacitor 4.9 um, k(p,3) = k(s,3) = 0.66
     - 6.28 / 7.17 / 5.12 dB
     - hot 4.34 to 5.83 dB, sigma 0.43 dB
     - 3 sigma below the hot nominal is 3.8 dB, outside 4 dB
   * - 4.9 um, 0.675
     - 6.71 / 7.61 / 5.50 dB
     - fast 7.18 to 7.90 dB, sigma 0.20 dB
     - 3 sigma above the fast nominal is 8.2 dB, outside 8 dB
   * - 4.0 um, 0.64
     - 6.54 / 6.96 / 5.80 dB
     - mean and sigma 6.52 and 0.21 dB at typ, 6.95 and 0.09 dB at fast, 5.78 and 0.32 dB at hot
     - mean less 3 sigma 5.90, 6.68 and 4.82 dB, mean plus 3 sigma 7.14, 7.22 and 6.75 dB, within 4 to 8 dB
   * - 4.0 um, 0.64, with Le2 raised to 200 pH (next entry but one)
     - 6.67 / 7.03 / 5.96 dB
     - mean and sigma 6.65 and 0.19 dB at typ, 7.02 and 0.07 dB at fast, 5.94 and 0.31 dB at hot
     - mean less 3 sigma 6.09, 6.81 and 5.01 dB, mean plus 3 sigma 7.21, 7.23 and 6.88 dB, within 4 to 8 dB

The spread between fast and hot comes from the c2 tank moving with the corner (peak at 29.5 GHz at fast and 26.5 GHz at hot with the 4.9 um capacitor). Nominal runs at k(p,3) = 0.668 showed it falling from 2.5 dB with a 5.3 um capacitor to 1.7 dB with 4.5 um, and to 0.8 dB with 3.5 um (k 0.62), where the high range tilts by 1.7 dB across 26.5 to 29.5 GHz. The 4 um capacitor put the high-range peak at 29.5 GHz at typ, with 17.6 to 18.8 dB across the band. With Le2 of 200 pH the peak is at 30 GHz, with 15.5 to 17.2 dB across the band (sp bench at typ, from make plots).

With the c2 wire's inductance 50% low and 50% high and the coil unchanged, the nominal step read 6.86 and 5.97 dB at typ, 7.07 and 6.71 dB at fast, and 6.40 and 4.91 dB at hot with Le2 of 150 pH. With Le2 of 200 pH it reads 6.95 and 6.15 dB at typ, 7.11 and 6.83 dB at fast, and 6.53 and 5.10 dB at hot, so even the 50% high case at hot keeps 3 sigma of mismatch (0.93 dB) above 4 dB.

Q4 lost its headroom on the extraction
--------------------------------------

On the extraction, with the step centred, the high range gave 18.5 dB at typ and c2 swung 0.48 V at -20 dBm, so Q4 kept only 0.38 V at typ and at fast, and 0.33 to 0.35 V at the crossings of fast process with 85 C and of wcs passives with bcs HBTs (headroom bench). The row binds 0.4 V at slow only, where Q4 kept 0.42 V. A smaller load across L1 was tried first on the schematic: 225 ohm in place of 420 ohm cut the gain by 0.6 dB but added 0.15 dB of noise figure at hot and gave back only 18 mV. Raising Le2 from 150 to 200 pH, inside the plan's 0.2 to 0.4 nH, lowers the output stage's transconductance without touching the noise of the input stage. S21 falls to 16.6 dB at typ, the noise figure at hot rises from 4.09 to 4.15 dB, Q4 keeps 0.46 V at typ, 0.48 V at fast and 0.42 V at those two crossings, and the lowest Vce at slow is 0.42 V, now on Q3 (sp, noise and headroom benches on the extraction, one run at each corner). The reference emitter resistor of the output stage follows the new coil (4.5 ohm).

Drawing the core
----------------

These failures were met while the core was drawn, each found by the kit's DRC deck or by LVS through `signoff run signoff/lepstep_core.toml`.

- The kit's KLayout rsil PCell has no bends parameter, so the 15 kohm and 1.5 kohm resistors (b=39 and b=3 in the schematic) are drawn as 40 and 4 straight 27 um segments in series, which LVS merges. Its segment spacing is a pitch, and 0.9 or 1.0 um left a notch in EXTBlock that the extra rules refuse (EXT.b), so the pitch is 0.8 um. In ngspice at typ the segmented resistors read 2.1% and 1.6% above the bent ones, with their 10:1 ratio kept.
- The KLayout MOS PCells come without gate contacts, body ties or strap metal, so the script draws the poly bar, its contact, the source and drain buses and a tie row for each device.
- Magic leaves 5 nm of metal around a via cut, which the via enclosure and end rules refuse (V1.c among them), so the script places each lower cut 60 nm inside its metal.
- Magic's cap_cmim generator stops at 30 um, so every capacitor comes from the KLayout PCells.
- Magic reports 25 problems on every draw, where its own substrate ties meet the pSD of the PCells' HBT rings. The written GDS passes the kit's deck, and the script says so beside the ties.
- `signoff extract` writes no netlist when LVS fails, so the layout fault's labels were checked in the netlist of `signoff run --only pex` instead.

Operating point stalled on the extraction
-----------------------------------------

On the extracted core, ngspice's first direct Newton solve hit a singular matrix in the segmented 15 kohm rsil chains and took 27 s to recover through gmin stepping at typ. With the c2 wire changed by 50%, gmin and source stepping both failed and the run fell back to a transient operating point that had not finished after 15 minutes. Every configuration now sets noopiter, which goes to gmin stepping at once, and the operating point takes 0.5 to 0.7 s in each of those cases.

Probes renamed by the extraction
--------------------------------

On the extraction ngspice writes an inner probe under its flattened name (v(xcore.xinput_q1c) for v(xcore.xinput.q1c)), so the headroom and function measurements stopped with a missing vector. The table reader now takes either spelling of a probe, and the exact one first.

Poly compensation resistor drifted
----------------------------------

With rppd between each reference's collector and base, Q1 ran 9% low at hot and 4% high at fast (bias bench). rppd does not track the rsil isolation resistor over process and temperature. The compensation resistor is rsil now. In the sign-off run (power bench) the input stage carries 4.78 to 5.02 mA and the output stage 4.75 to 5.04 mA over the four corners.

Reference loop rang
-------------------

Without a capacitor across the 15 kohm compensation resistor, the impedance at each reference node peaked 1.7 to 2.8 times its DC value between 0.25 and 0.53 GHz (bias block, ac runs at every corner). A 0.49 pF cap_cmim across the resistor removes the peak at every corner.

Input device too noisy
----------------------

The first cut had Q1 as one Nx=10 device at 4.8 mA, and the noise figure was 3.9 dB at typ. Q1's base resistances made 27% of the output noise. Two Nx=10 devices at half the current each halve that resistance, and the noise figure fell to 2.5 dB in the same circuit.

Gain too high for -20 dBm
-------------------------

With Le2 of 300 to 600 pH, as the plan sized it, and no load across L1, the high-range gain was 21 to 24 dB at typ. At -20 dBm in the high range the output stage then had to deliver up to +4 dBm. Q4's collector-emitter voltage fell to 0.29 V at typ, and Q3's to 0.17 V at slow with 600 pH, because Q3's emitter swings by its ac current times the reactance of Le2 and its collector sits only one Vbe below vcc. The gain was then held near 18 dB at typ with Le2 of 150 pH, and Q4 became three Nx=10 devices at a low current density, whose lower Vbe raises Q3's collector. The lowest collector-emitter voltage at slow was 0.43 V in the sign-off run of the schematic. Le2 is now 200 pH (see Q4 lost its headroom on the extraction).

Load resistor alone cost noise
------------------------------

Holding the gain near 17 dB with a small Le2 (60 to 100 pH) and a 100 to 170 ohm load across L1 put the noise figure at 3.5 to 4.0 dB at typ. The first stage's transconductance at 28 GHz is only about 35 mS, so the load's noise, referred to the input, is large. Gain taken after Q3's base costs less noise, so Le2 went up to 150 pH, which Q3's headroom still allows, and the load across L1 went up to 420 ohm. The noise figure was 2.73 dB at typ and 3.96 dB at hot in the sign-off run of the schematic.

Tapped interstage overdrove Q2
------------------------------

A smaller coupling capacitor with a shunt capacitor at Q3's base cut the gain without a resistor, but c1 then swung 0.75 V at -20 dBm and Q2's collector-emitter voltage fell to 0.17 V at slow. Q3's noise also grew with the tap ratio, to 17% of the output noise at 19 dB of gain. The tap was dropped.

Second transient stalled
------------------------

A deck that ran a second transient after `destroy all` stopped at the fast and slow corners with 'timestep too small' at the initial timepoint, on Q3. The first transient of the same deck ran. Each bench now runs `reset` between its runs, and every run passes at every corner.

Device currents went stale after reset
--------------------------------------

After `reset` the device-current vectors named by `save` were no longer saved, and wrdata wrote a constant left from an earlier point. The compress bench then showed a false rise of Q3's current from 2.5 to 3.4 mA at -20 dBm. Every bench now repeats its save line after each reset, and Q3's current rises by 7% (2.52 to 2.69 mA at typ, compress bench).

Q4 headroom at the crossed corners
----------------------------------

The crossed-corner runs (sp, noise, compress and headroom decks through the product's measurement code, outside CI) were made on the schematic first. The lowest collector-emitter voltage at -20 dBm, on Q4 in the high range, was 0.37 V with wcs passives and bcs HBTs and 0.38 V for fast process at 85 C at either supply, against a row that binds 0.4 V at slow only. They were run again on the extraction after Le2 was raised to 200 pH (Q4 lost its headroom on the extraction), with the corners defined in a scratch configuration beside signoff/lepstep.toml and each deck copied with iref changed for the last two rows:

.. list-table::
   :header-rows: 1

   * - crossing
     - S21 high
     - step
     - noise figure
     - highest S11
     - gain drop
     - lowest Vce
     - peak Vce
   * - fast process at 85 C, 1.425 V
     - 15.9 dB
     - 6.90 dB
     - 2.96 dB
     - -14.9 dB
     - 0.09 dB
     - 0.42 V
     - 1.06 V
   * - fast process at 85 C, 1.575 V
     - 15.9 dB
     - 6.94 dB
     - 2.93 dB
     - -14.7 dB
     - 0.08 dB
     - 0.42 V
     - 1.06 V
   * - wcs passives with bcs HBTs, 1.5 V, 27 C
     - 17.2 dB
     - 6.96 dB
     - 2.50 dB
     - -15.1 dB
     - 0.09 dB
     - 0.42 V
     - 1.17 V
   * - bcs passives with wcs HBTs, 1.5 V, 27 C
     - 15.8 dB
     - 6.32 dB
     - 3.31 dB
     - -15.8 dB
     - 0.14 dB
     - 0.51 V
     - 1.11 V
   * - slow at 1.575 V, -40 C
     - 17.4 dB
     - 6.22 dB
     - 2.63 dB
     - -16.1 dB
     - 0.14 dB
     - 0.49 V
     - 1.24 V
   * - typ with iref at 90 uA
     - 16.3 dB
     - 6.67 dB
     - 2.94 dB
     - -16.4 dB
     - 0.15 dB
     - 0.47 V
     - 1.12 V
   * - typ with iref at 110 uA
     - 17.0 dB
     - 6.67 dB
     - 2.81 dB
     - -15.3 dB
     - 0.10 dB
     - 0.45 V
     - 1.16 V

Every row held at every crossing, and every HBT kept at least 0.42 V.

They were run once more at f6770ac, after the noise retune (the base-emitter capacitor removed, the 250 ohm c1 load and the 12 um interstage capacitor), with the same crossings written again in a scratch configuration (ff process with bcs passives and HBTs for the fast rows, ss with wcs for the slow row, tt where the row names only the passives and HBTs) and the sp, noise, compress and headroom decks copied with iref changed for the last two rows, on the extraction:

.. list-table::
   :header-rows: 1

   * - crossing
     - S21 high
     - step
     - noise figure
     - highest S11
     - gain drop
     - lowest Vce
     - peak Vce
   * - fast process at 85 C, 1.425 V
     - 15.8 dB
     - 6.93 dB
     - 2.52 dB
     - -14.5 dB
     - 0.10 dB
     - 0.43 V
     - 1.05 V
   * - fast process at 85 C, 1.575 V
     - 15.8 dB
     - 6.97 dB
     - 2.48 dB
     - -14.4 dB
     - 0.10 dB
     - 0.43 V
     - 1.05 V
   * - wcs passives with bcs HBTs, 1.5 V, 27 C
     - 17.5 dB
     - 6.97 dB
     - 1.96 dB
     - -14.4 dB
     - 0.11 dB
     - 0.41 V
     - 1.18 V
   * - bcs passives with wcs HBTs, 1.5 V, 27 C
     - 15.2 dB
     - 6.43 dB
     - 2.91 dB
     - -14.1 dB
     - 0.14 dB
     - 0.53 V
     - 1.09 V
   * - slow at 1.575 V, -40 C
     - 17.2 dB
     - 6.30 dB
     - 2.14 dB
     - -15.3 dB
     - 0.15 dB
     - 0.50 V
     - 1.23 V
   * - typ with iref at 90 uA
     - 16.1 dB
     - 6.72 dB
     - 2.44 dB
     - -15.4 dB
     - 0.16 dB
     - 0.48 V
     - 1.11 V
   * - typ with iref at 110 uA
     - 16.8 dB
     - 6.72 dB
     - 2.34 dB
     - -15.5 dB
     - 0.11 dB
     - 0.46 V
     - 1.15 V

Every row held at every crossing again. The lowest collector-emitter voltage is 0.41 V with wcs passives and bcs HBTs, 0.01 V less than before the retune, and the noise figure is 0.40 to 0.54 dB lower at each crossing.

Bias bench lost its first ratio
-------------------------------

The first bias bench with the reference-node impedances stopped with "vector ref1_peak_ohm is not available" and printed no ratio, because each ngspice analysis keeps its vectors in its own plot and the second ac analysis had replaced the first as the current plot. The bench now computes each ratio right after its own analysis, keeps the first plot's name from $curplot and reads ref1's ratio back from that plot.

Model IIP3 without the cascodes
-------------------------------

The model's first cut took the third-order terms from Q1's and Q3's collector current, base current and base-emitter charge alone, and gave an IIP3 of +6.0 dBm in the low range at typ (model bench on the extraction). The transistor two-tone check at typ read -2.5 dBm at -30 dBm per tone and -3.0 dBm at -25 dBm. The model showed the cause: Q4 runs at a third of Q3's current density per device, so at 28 GHz a large share of its emitter current flows through its base-emitter capacitance, and its 19 mV of inner base-emitter swing at -20 dBm makes that share nonlinear. Q4 alone gives -2.5 dBm in the model. Every HBT group now takes its curves at its own operating point, with the base-collector charge against the inner vbc, and each stage's two groups are nonlinear together. The model then reads -1.9 dBm in the low range at typ, 0.6 to 1.1 dB above the transistors.

Compression sweep stopped by its own failures
---------------------------------------------

`signoff sim` exits non-zero when the post script of any run fails, which ended the make recipe of the compression sweep before the record was written. The sweep's `signoff sim` line in the Makefile carries a leading dash, and scripts/compress_sweep.py writes each failed run's reason into the record's status column and exits non-zero itself. A throwaway probe deck also met "Error: missing }." from an `echo` of a brace expression in a control block, where ngspice does not evaluate braces. The source level was read from the v(source) column instead.

Two-tone products followed the time step
----------------------------------------

At the project's reltol of 1e-4 the third-order products of the transistor two-tone check at -30 dBm per tone read -74.67 dBm at a 0.5 ps step, -75.03 dBm at 0.25 ps and -75.76 dBm at 0.125 ps (mean of both products, typ). The move grew as the step shrank, which points to the Newton tolerance rather than the integration. The two-tone deck sets reltol=1e-6 for itself. Halving the 0.25 ps step then moves the products by 0.29 dB and the IIP3 from -2.42 to -2.57 dBm. The sign-off options are unchanged.

Shorted coupling out of reach
-----------------------------

The specification asks for an effective coupling of about 0.3 with the third coil shorted, and the design reaches 0.52 (coupling bench, every corner), kept as the stretch row coupling_shorted. Three attempts raised k(p,3) and k(s,3) together from the design's 0.64, on copies of the tree at typ, with the coupling bench on the switch's schematic and the sp bench on the extracted core. Their records are in doc/records/coupling_shorted.

.. list-table::
   :header-rows: 1

   * - k(p,3) = k(s,3)
     - shorted coupling
     - step, coupling bench
     - step at 28 GHz, whole circuit
   * - 0.64 (design)
     - 0.52
     - 6.1 dB
     - 6.67 dB
   * - 0.70
     - 0.49
     - 7.9 dB
     - 8.38 dB
   * - 0.74
     - 0.46
     - 9.3 dB
     - 9.67 dB
   * - 0.78
     - 0.42
     - 10.8 dB
     - 11.08 dB

The wires in series with each coil dilute the coupling, so the shorted coupling falls by about 0.025 for each 0.02 of k while the step grows by about 0.7 dB. The step already leaves the binding 4 to 8 dB at 0.70, and 0.35 would need k near 0.85 with a step near 14 dB. The row stays unmet at 0.52, its best figure, and the third coil stays sized by the step.

Parallel fault builds raced on a kit temporary file
---------------------------------------------------

One whole run of signoff/lepstep.toml failed its faults check because the drawing of bias_bypass_missing stopped in KLayout with "No such file or directory: '/tmp/via_stack_code_pre.py'". signoff builds the planted faults in parallel, each in its own copy, and the kit's PCell library preprocesses its via-stack code into a file of fixed name in the temporary folder and removes it after loading, so one draw removed the file while another was reading it. The previous whole run had passed by chance. make draw now points TMPDIR at the copy's own build/layout/tmp.

Ground was ideal by construction
--------------------------------

The core's and the coils' ground port was named gnd, which ngspice ties to node 0 inside every subcircuit, so every bench simulated an ideal ground and no bench could put a bump in series with it. A copy of the sp bench with 1 ohm between the core's ground pin and node 0 gave the same figures as the sp bench at typ on the gnd-named core (S21 16.645 dB, K 55.0). The port is now vss in every netlist, the layout's pin and every bench, and the same copy moves S21 to 16.83 dB, the step from 6.67 to 6.24 dB and the lowest K from 55 to 8.6 at typ.

With both ports returned off-chip and the core and the coils on one shared 20 pH bump, the lowest K was -0.20 at 22 GHz in the high range at typ, because the output loop's current (the secondary with its load) crossed the bump that also carries Le's return, and so fed back into the input stage. Le and the secondary now return on their own ground pins (vss_in and vss_out), with the core, Le2 and L3 on vss. With 20 pH on each pin the lowest K is 62 (fast) to 90 (hot), the ground bench at every corner. Merged again on one shared bump, the pins keep K above 1 up to 5 pH at fast, 7 pH at typ and slow and 8 pH at hot.

Bond wire rang against the supply decoupling
--------------------------------------------

Every bench feeds vcc through 0.5 nH and 0.5 ohm of bond wire, which with the core's 9.6 pF of decoupling (xdec1 to xdec4) rings near 2.3 GHz with a Q of 14 when the load is left out. The ripple bench (bench/ripple.sp, 1 V in series with the supply behind the bond wire, both ranges, extracted core) put the highest transfer from the supply to rf_out between 0.05 and 5 GHz at -12.0 to -12.7 dB over the corners, near 2.5 GHz, and 10 mV of ripple at 1 GHz moved the output stage current by 0.99 mA at typ.

vcc itself peaked by only 2.5 dB at typ and 4.1 dB at hot, because the output stage loads vcc with about 10 ohm from 0.3 to 3 GHz. Ripple on vcc reaches c1 through L1, crosses the interstage capacitor to Q3's base, and Q3's current returns to vcc through Lp. The same path carries the ripple to rf_out through the transformer, with a transfer that keeps rising with frequency through the ring, so the peak of the whole transfer follows the frequency where vcc rings.

The north pair (xdec1, xdec2) now reaches vcc through an rppd each (20 by 2 um, 29 ohm at typ), and the south pair stays undamped to hold vcc at 28 GHz. The pair's 15 ohm is above the 10 ohm line impedance of the undamped 4.8 pF, because the output stage already damps vcc. The north capacitors moved 4 um south so that their top plates clear the vcc rail, and 1.5 and 2.5 um west so that xdec2 keeps its TopMetal1 spacing to the inverter's vcc strap. The resistors lie in the free band south of them and take vcc from the spine on a TopMetal2 bar.

.. list-table::
   :header-rows: 1

   * - corner
     - highest transfer, undamped
     - highest transfer, damped
     - output stage current for 10 mV at 1 GHz, undamped / damped
   * - typ
     - -12.34 dB at 2.51 GHz
     - -15.17 dB at 2.80 GHz
     - 0.99 / 0.96 mA
   * - slow
     - -12.32 dB at 2.41 GHz
     - -14.99 dB at 2.90 GHz
     - 1.08 / 1.03 mA
   * - fast
     - -11.97 dB at 2.83 GHz
     - -14.53 dB at 2.97 GHz
     - 1.18 / 1.15 mA
   * - hot
     - -12.68 dB at 2.29 GHz
     - -15.78 dB at 2.71 GHz
     - 0.87 / 0.83 mA

The project row supply_ripple bounds the highest transfer at -13 dB at every corner, which every undamped corner misses. vcc now peaks by 0.61 dB at typ and 1.24 dB at hot. On the sp bench S21 in the high range moved from 16.64 to 16.48 dB at typ, from 17.37 to 17.12 dB at slow, from 15.43 to 15.10 dB at hot and stayed at 17.10 dB at fast, the lowest K fell from 55 to 46 at typ and from 41 to 34 at fast, and the highest abs(delta) stayed at 0.946. The lowest collector-emitter voltage at slow moved from 0.416 to 0.415 V (headroom bench), and the DC power stays at 16.8 mW at typ (power bench).

While sizing, ideal resistors on scratch copies of the benches were tried as well. With the north pair damped, 11 to 15 ohm for the pair gave the lowest peak (-14.4 to -14.5 dB at fast), and both less and more resistance raised it. Damping three units and keeping one gave -15.6 dB at fast but cost 0.3 dB of S21 at typ and needs the south pair redrawn over the bias multiplier. Adding 30 pF of capacitance with 4 ohm in series, beyond the core's area of MIM, reached -19.9 dB at typ and raised the 1 GHz current to 1.05 mA. The 1 GHz current itself is set by the output stage's path from vcc through c1 and is left as it is.

Base-emitter capacitor cost noise it no longer bought
-----------------------------------------------------

The 60 fF cap_cmim across Q1's base and emitter was sized when Q1 ran near its linear limit at -20 dBm. On the extraction it cost about 0.85 dB of noise figure and 1.2 dB of S21 at hot, while Q1's ac current at -20 dBm and fast stays under half of its bias without it. It is removed from the schematic and the drawing, and the input is matched again with Lg 290 pH and Le 85 pH (Q1's higher fT asks less Le for the same input resistance), L1 185 pH, and xreref1 at 2.4 ohm to follow the smaller Le.

The first retune (Le2 raised to 340 pH to hold the c2 swing) missed vce_headroom: the headroom bench at slow read 0.394 V, on Q3 in the low range, and S21 fell to 14.4 dB at typ. Le2 at 200, 250 and 290 pH gave 0.396, 0.395 and 0.394 V, because Q3's emitter follows its base, so its collector-emitter swing is set by the swing at vb2 and not by Le2. Lowering the c1 load from 420 to about 250 ohm (xrc1 3.5 um wide) gave 0.403 V, and with the interstage capacitor cut from 16 to 12 um on a side, which divides the c1 swing against Q3's input, the lowest Vce at slow is 0.418 V with Le2 back at 200 pH. Those runs were `signoff sim signoff/lepstep.toml headroom --corner slow,fast` and `sp noise --corner typ,slow,fast,hot` on scratch copies of the tree, each with its core redrawn.

On the final tree those scratch runs read a noise figure of 2.39 dB at typ and 3.47 dB at hot (against 2.87 and 4.15 dB before), S21 of 16.5 dB at typ and 15.1 dB at hot, a step of 6.0 to 7.1 dB and a highest S11 of -12.5 dB. Q4 still peaks at 1.23 V at fast with -20 dBm, as before, so the safe input is not raised by this change.

The low range was a detuned amplifier
-------------------------------------

Shorting L3 lowered the primary's inductance, so the c2 tank moved from about 30 to 37 GHz in the low range and the step at 28 GHz was mostly detuning. Over 26.5 to 29.5 GHz and the corners it ran from 4.7 to 7.1 dB, and S21's phase turned by -27 to -37 degrees between the ranges (sign-off run at 413ac0a). A cap_cmim is now switched from c2 to vss in the low range by an sg13_lv switch in the range block, so c2 resonates near 28 GHz in both ranges, and the step comes from the change of coupling alone. The first scratch decks (the sp bench on the extraction of 413ac0a, with the tuning branch added beside the core) tied each switch gate straight to an ideal source. The gate then sat at AC ground, so the switch's gate capacitance loaded its drain: 100 to 140 fF of tuning branch moved both ranges' peaks to 22 to 25 GHz, and an output switch so driven moved the high range's peak to 23.8 GHz. Every switch gate now reaches its driver through a 4.7 kohm rppd, as the coupling switch's always did, and the off gate floats.

A low-resistance tuning switch turned the phase with the MIM corner
---------------------------------------------------------------------

With a 160 um tuning switch (about 3 ohm on, a Q near 15 for its capacitor), the phase change between the ranges at typ read -2.6 degrees with the capacitors at their bcs corner and 8.5 degrees at wcs, an 11 degree spread from the MIM corner alone (scratch sp decks at typ with one corner library swapped at a time, Lp 150 pH). The low range's tank holds the tuning capacitor besides the fixed one, so a MIM corner moves its resonance further than the high range's, and its higher Q turns its phase faster. A 20 um switch (about 25 ohm) lowers the low range's Q towards the high range's. The same decks then read -2.8 and 3.6 degrees, with an 80 fF capacitor in place of 125 fF, and over the four corners the phase change stayed within -1.0 to 3.0 degrees.

Half the tank in fixed MIM did not hold the phase
--------------------------------------------------

The plan asked for a primary small enough that the fixed MIM is at least half of the high range's tank capacitance. With Lp at 100 pH and 135 fF of fixed MIM (about half), the phase change over the four corners ran from -6.4 to 5.6 degrees and the step's flatness reached 1.38 dB at fast, against -2.2 to 7.5 degrees and 0.81 dB at 150 pH with a 160 um switch (scratch sp decks on the extraction of 413ac0a, both centred at typ). A MIM corner moved the phase by 6.3 degrees either way at 100 pH and by 5.5 degrees at 150 pH, because the low range's share of MIM grows with the fixed capacitor as well. Lp stays at 150 pH, where the fixed capacitor is about a third of the high range's tank, and the spread is held by the tuning switch's resistance (previous entry).

No lossless match served both ranges
------------------------------------

On the retuned primary with the 200 pH secondary, the output impedance at 28 GHz read 94-57j ohm in the high range and 19+11j ohm in the low range at typ, and the high range's moved from 56-44j (hot) to 178-31j ohm (fast) with the tank's tuning. The best two-element lossless match over the four corners, cascaded on those S-parameters, gave a highest S22 of -3.8 dB, and a lossless network with a resistive pad that reached -10 dB in both ranges cost 3.5 dB of S21 (9.8 dB at hot, against at least 12 dB). The output now has three parts. The secondary is 110 pH with k(p,s) = 0.88 (0.91 since, see The secondary's strap diluted the coupling), so that the high range's output sits near 50 ohm. A 167 ohm rppd across the primary lowers the tank's Q, so that its output moves less with the tuning. A 25 ohm rppd lies in series with the secondary and is shorted by an 80 um switch in the high range, which raises the low range's output towards 50 ohm and takes part of the step. A 280 fF cap_cmim cancels the secondary's leakage inductance and blocks DC. Le2 fell from 200 to 110 pH to take back the gain that the load resistor costs.

The drawn output network raised the high range's output
-------------------------------------------------------

The first drawing of the output network (200 pH secondary, 210 fF DC block, 200 ohm primary load) read S22 of -6.4 dB in the high range at typ on its extraction, with an output impedance of 126-17j ohm once the high range was retuned to 28 GHz, and S21 of 12.5 dB at hot (scratch sp decks on that extraction). The switch's interleaved fingers put about 20 fF on each of sec and mo, and the primary saw more capacitance than the sizing decks had assumed. The secondary was cut to 110 pH with k(p,s) raised to 0.88 to keep the effective coupling near 0.66, the DC block grown to 280 fF, the load to 167 ohm and Le2 cut to 110 pH. The next extraction read S22 of -11.4 dB at worst and S21 of 13.9 dB at hot (sp bench, every corner). With the secondary's strap counted and k(p,s) at 0.91, the sign-off run reads -11.2 dB and 13.9 dB.

The package's bump moved the input match
----------------------------------------

vss_in's 20 pH bump lies in series with Le, so with Le at 85 pH the highest in-band S11 in the package read -10.2 dB at fast (design review, sixth round). Le is now 78 pH, so that the input match is centred between the ideal ground and the package: on the extraction S11 reads -11.7 dB at worst on the ideal ground (hot) and -12.2 dB in the package (fast).

The shared-bump sweep ran out
-----------------------------

With the output matched, the ground bench's sweep of one shared bump from 1 to 20 pH kept K above 1 at typ on the schematic, so the largest stable value was not found and the bench failed, as it should. The sweep now runs from 5 to 100 pH in 5 pH steps. On the extraction the bound is 10 pH at fast and 15 to 20 pH at the other corners.

The coupling bench judged a tank of its own
-------------------------------------------

bench/coupling.sp tuned c2 with its own 8.19 um capacitor and a 30 fF stand-in for Q4, which peaked at 28 GHz at typ, while the design's c2 peaked near 30 GHz. Its coupling_step read 4.56 dB at slow where the whole circuit's gain_step read 6.27 dB (design review, sixth round). The bench now drives a test current into c2 of the drawn core itself, biased and joined to its coils, so that Q4, the fixed and switched tuning capacitors, the primary's load, the output network and c2's wiring are those of the extraction. The two steps now agree within 0.05 dB at every corner.

The secondary's strap diluted the coupling
------------------------------------------

The coil netlist first gave the secondary a 10 um wire at 5 um from sec to Ls, but the drawn sec pin reaches the output switch's fingers along a 1 um strap, about 10 um to their middle. Counted as 20 um at 3 um, that wire lowered the effective coupling with the third coil open from 0.662 to 0.637 at typ (0.636 at fast), below the coupling_open row's 0.65 (coupling bench on the schematic, k(p,s) = 0.88, rerun at 4fcf094 with the wire changed alone). k(p,s) between the coils is now 0.91, as in a broadside pair, and the sign-off run reads 0.657 at every corner.

A narrow pass device slowed the turn-on at slow
-----------------------------------------------

The pass device between iref and the legs' gates was first 1 um wide. In standby the pull-up holds those gates, about 3 pF, at vcc, and at turn-on only the iref sink pulls them down to their working level through the pass device. At slow the input stage's current first reached 97% of its active value 133 ns after en rose, against 25 ns at typ (scratch deck of the bias block and both stages on the schematic, no tone). At 4 um it was 22 ns at slow, and at 10 um 16 to 21 ns at every corner, where the sink's current alone sets it, so the pass device is 10 um.

The cascode node floated in standby
-----------------------------------

With every HBT off, the node between Q1's collectors and Q2's emitter had no DC path. Under -5 dBm at 28 GHz in standby at fast, Q2's base-emitter junction rectified the swing there and lifted the node, so Q1's peak collector-emitter voltage read 1.361 V after 6 ns on the schematic and still rose 0.21 mV/ns (standby overload bench), and a scratch run at a 1 ps step read 1.360, 1.375 and 1.389 V at 1, 100 and 300 ns. On the extraction it read 1.303 V and rose more slowly, since the wiring capacitance shrinks the swing, but it had not settled either. A 0.15 by 10 um NMOS from the node to vss, gated by en_b, now draws a few uA through Q2 in standby and holds the node one Vbe below vcc. Q1's peak then settles at 1.227 V on the schematic at fast, and the standby current rises by about 3 uA, to 9.8 uA at typ on the schematic.

The half-on switches dipped the gain
------------------------------------

With the coupling and tuning gates driven together from vss to vdd and the output gate the other way, the gain at 28 GHz fell below the low range's before ending there: 9.50 against 10.02 dB at typ, and by about 1 dB at slow (extracted core of version 2, the three gates forced by ideal sources, 31 levels). Swept one at a time at every corner, both branches passed through a loss peak, the coupling switch near the tertiary's 35 ohm and the tuning switch near the 84 ohm of its 68 fF, and the gain recovered by 0.2 to 0.9 dB as each switch turned fully on. A search over a 14-level grid of all three gates found no path from the high range to the fully-on low range along which the gain only fell while S22 stayed under -10.5 dB at typ. A 30 ohm resistor now sits in series with the coupling switch and 60 ohm with the tuning switch, so that each branch with its switch fully on is already past its loss peak. Swept alone, every gate then moves the gain one way only at every corner. The resistors cost the high range about 0.4 dB at typ through the off coupling switch's capacitance, and the step at the rails reads 6.0 to 6.6 dB over the corners.

The driver's pair ran out of headroom at low supply
---------------------------------------------------

The driver's first pair had a 5 uA tail on each side and a resistor between the sources, with the pin divided to 0.4 of itself. At slow and hot, at 1.425 V, the tail whose side carried the current left saturation near the window's ends, so neither side was ever fully steered, and the gates never reached their range states: the coupling gate still read 0.44 V with the pin at vdd at typ (driver alone on the schematic). One 10 uA tail now feeds both sides through a resistor each, which hands the whole tail to one side outside the window, and the pin is divided to 0.35 of itself so the pair keeps the tail's 0.3 V of saturation at slow.

A sink the size of its source never turned the gate off
-------------------------------------------------------

Each gate node takes 10 uA from the multiplier and loses a copy of one side of the pair. With the copy at 1.0 and then 1.1 times that side, the sink and the source nearly balanced at full steer, and channel-length modulation between the 1 um devices left the node at 0.32 to 0.43 V, so the coupling switch stayed partly on in the high range at hot. At 1.3 times the node is pulled to vss once its side carries 77% of the tail, which gives each range a hard end.

The law's ends moved with temperature
-------------------------------------

The pair's steering spreads with the thermal voltage, so the window's soft edges lie further out at hot than at fast. A wide window met the law error at fast but let the coupling gate's on level drift in the low range's flat zone at hot (0.12 to 0.41 dB against 0.1 dB), and a narrow one did the reverse. Taking 1 uA from the reference side ahead of its mirror, to square the on end, moved the coupling switch's off point so far that it no longer turned off at 0.85·vdd at hot (0.63 dB). Degeneration in rppd rather than rhigh, whose sheet resistance spreads 25% over the resistor corners against 10%, changed the balance by under 0.01 dB. The driver keeps the rppd degeneration, a 70 kohm overdrive resistor on the coupling and tuning gates, and the window centred at half of vdd, the setting that met control_flat at every corner in the sizing runs, where the law error at fast read 1.05 dB. Its figures on the extraction are in the README's results.

The function bench read the step before the gates had moved
-----------------------------------------------------------

The function bench toggled the range pin at 5 ns and read the tone's gain over the last 2 ns of a 10 ns run, which suited the inverters of version 2. The driver moves each gate through its 70 or 210 kohm overdrive resistor into the switch's gate capacitance, so the gates need tens of ns, and the sign-off run at 8430d6b read a step of 0.003 to 0.020 dB against the locked 4 to 8 dB. The bench now turns the tone off from 5.1 to 75 ns, while the gates settle, so the run can take long steps there, and reads the low range's tone over the last 2 ns of a 79 ns run. The sign-off run at 512baea then read the high range's tone 0.4 to 0.6 dB under the sp bench's S21 (14.93 against 15.35 dB at typ, 12.75 against 13.34 dB at hot): with the step left to the truncation error, gear took steps of about 1.4 ps, 26 a period, and its damping ate the tone. At a fixed 0.5 ps step a scratch copy read 15.33 dB at typ, but 79 ns at that step would take over an hour a corner. The bench now integrates with the trapezoidal rule, which does not damp, and a scratch copy of the whole 79 ns deck at typ read 15.32 dB high and 9.26 dB low, against 15.35 and 9.20 dB from the sp bench. How long the gates take is the pin-step record's figure.

A second transient started from a broken state
----------------------------------------------

The control compression bench runs four transients in one ngspice session, each after an `alter` of the pin or the tone. At the steep level at typ and hot the last, at -40 dBm after the -20 dBm run, read a tone gain still moving 0.1 dB per ns, so the post refused it and control_gain_drop had no value (sign-off run at 8430d6b). A scratch copy with the gates probed showed the operating point right at t = 0 and the gates kicked within the first ns, the output gate from 1.32 to -0.62 V, recovering over tens of ns; the same transient run first in its session, or after `reset`, held the gates within 4 mV and the gain within 0.001 dB from 1 to 10 ns (14.244 dB at typ). Each transient of the bench now begins with `reset`, `save` and the `alter` of both sources, as the compression, headroom and power benches already did.

The standby sink's source strip sat too close to the cascode base bar
----------------------------------------------------------------------

The standby sink's source strip (0.5 um wide) sat 0.18 um above the 3.98 um cascode base bar over a 10.8 um run. 0.18 um is the plain Metal1 space, but beside a line wider than 0.3 um over a run of more than 1.0 um the kit asks 0.22 um (M1.e). A KLayout space check of the merged Metal1 in the drawn GDS (a scratch script, not committed) finds that gap; the kit's deck through its run_drc.py, in deep and in flat mode, and `signoff run signoff/lepstep_core.toml` report no M1.e violation on the same GDS. The bar's top edge is now 40 nm lower, 0.22 um from the strip, with its via stack and riser following, and the same space check finds no Metal1 gap under 0.22 um over a run of more than 1 um. The sp bench at typ on the extraction (`signoff sim signoff/lepstep.toml sp --corner typ --samples 0` at 092d3a3 and on the tree with this change) moves S21 in the high range from 15.3462 to 15.346 dB and K from 127.48 to 127.432.
