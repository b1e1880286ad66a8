Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from the whole circuit or the named block bench in ngspice, run through scratch copies of the benches at the named corner while sizing, unless the entry names the sign-off run.

Coil loss moved the bias
------------------------

With the coils' series loss in the emitters (1.4 ohm in Le, 3.5 ohm in a 300 pH Le2), Q1 ran at 4.56 mA and Q3 at 3.84 mA at typ, because the mirror references had no matching drop. Each reference now has an rsil in its emitter at ten times the series loss of its stage's coil, which brings both stages to 5.02 mA at typ (power bench).

Coil loss copied a DC drop the metal lacks
------------------------------------------

Each coil's loss was a series resistor sized for a Q of 15 at 28 GHz, so Le dropped 7 mV and Le2 9 mV of DC, and each reference emitter resistor copied that drop. A drawn top-metal spiral has about 0.2 to 0.3 ohm at DC, so on silicon both stages would have run 8 to 10% high. Each coil now has its spiral's DC resistance (1.8 ohm per nH) in series and a skin-loss ladder (a resistor of twice the remaining loss across an inductor of equal reactance at 28 GHz) that makes up the rest of the Q and carries no DC. The coupling bench prints a Q of 15.0 for every coil at typ. The reference emitter resistors are now ten times the DC resistance of each emitter path, coil and wires (2.5 and 3.1 ohm), and the input stage carries 5.03 mA at typ (power bench, schematic, typ).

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

The spread between fast and hot comes from the c2 tank moving with the corner (peak at 29.5 GHz at fast and 26.5 GHz at hot with the 4.9 um capacitor). Nominal runs at k(p,3) = 0.668 showed it falling from 2.5 dB with a 5.3 um capacitor to 1.7 dB with 4.5 um, and to 0.8 dB with 3.5 um (k 0.62), where the high range tilts by 1.7 dB across 26.5 to 29.5 GHz. The 4 um capacitor puts the high-range peak at 29.5 GHz at typ, with 17.6 to 18.8 dB across the band.

With the c2 wire's inductance 50% low and 50% high and the coil unchanged, the nominal step reads 6.86 and 5.97 dB at typ, 7.07 and 6.71 dB at fast, and 6.40 and 4.91 dB at hot. The 50% high case at hot would leave 3 sigma of mismatch (0.96 dB) just below 4 dB.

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

With Le2 of 300 to 600 pH, as the plan sized it, and no load across L1, the high-range gain was 21 to 24 dB at typ. At -20 dBm in the high range the output stage then had to deliver up to +4 dBm. Q4's collector-emitter voltage fell to 0.29 V at typ, and Q3's to 0.17 V at slow with 600 pH, because Q3's emitter swings by its ac current times the reactance of Le2 and its collector sits only one Vbe below vcc. The gain is now held near 18 dB at typ, Le2 is 150 pH, and Q4 is three Nx=10 devices at a low current density, whose lower Vbe raises Q3's collector. The lowest collector-emitter voltage at slow is 0.43 V in the sign-off run.

Load resistor alone cost noise
------------------------------

Holding the gain near 17 dB with a small Le2 (60 to 100 pH) and a 100 to 170 ohm load across L1 put the noise figure at 3.5 to 4.0 dB at typ. The first stage's transconductance at 28 GHz is only about 35 mS, so the load's noise, referred to the input, is large. Gain taken after Q3's base costs less noise, so Le2 went up to 150 pH, which Q3's headroom still allows, and the load across L1 went up to 420 ohm. The noise figure is 2.73 dB at typ and 3.96 dB at hot in the sign-off run.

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

The crossed-corner runs (whole circuit, sp, noise, compress and headroom decks through the product's measurement code, outside CI) gave these lowest collector-emitter voltages at -20 dBm, all on Q4 in the high range:

.. list-table::
   :header-rows: 1

   * - crossing
     - lowest Vce
   * - fast process at 85 C, 1.425 V
     - 0.38 V
   * - fast process at 85 C, 1.575 V
     - 0.38 V
   * - wcs passives with bcs HBTs, 1.5 V, 27 C
     - 0.37 V
   * - bcs passives with wcs HBTs, 1.5 V, 27 C
     - 0.49 V
   * - slow at 1.575 V, -40 C
     - 0.48 V
   * - typ with iref at 90 uA
     - 0.44 V
   * - typ with iref at 110 uA
     - 0.41 V

Q4's collector-emitter voltage is its own Vbe plus 10 mV at DC, and Vbe is lowest when hot or with bcs HBTs, where the gain and the c2 swing are also high. The specification binds this headroom at the slow corner only, so no row fails, but the case is listed in signoff/pending. Every other row was met at every crossing: S21 16.7 to 18.8 dB, step 5.7 to 7.1 dB, noise figure at most 3.16 dB, S11 at most -14.9 dB, gain drop at most 0.24 dB.
