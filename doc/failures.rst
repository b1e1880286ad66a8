Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from the whole circuit or the named block bench in ngspice, run through scratch copies of the benches at the named corner while sizing, unless the entry names the sign-off run.

Coil loss moved the bias
------------------------

With the coils' series loss in the emitters (1.4 ohm in Le, 3.5 ohm in a 300 pH Le2), Q1 ran at 4.56 mA and Q3 at 3.84 mA at typ, because the mirror references had no matching drop. Each reference now has an rsil in its emitter at ten times the series loss of its stage's coil, which brings both stages to 5.02 mA at typ (power bench).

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
