.subckt lepstep_bias iref vb1 vb2 en en_b mirror vcc vss

* pmos multiplier, n-well on vcc
xmdiode iref iref vcc vcc sg13_lv_pmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 0.24 V overdrive at 100 uA, leaves 0.3 V of margin in the legs at slow
xmleg1 ref1 mirror vcc vcc sg13_lv_pmos w=204u l=1u ng=51 as=39.36p ad=39.36p ps=227.68u pd=227.68u ; 51:10 gives 5.0 mA in q1 at typ, self-heated
xmleg2 ref2 mirror vcc vcc sg13_lv_pmos w=204u l=1u ng=51 as=39.36p ad=39.36p ps=227.68u pd=227.68u ; 51:10 gives 5.0 mA in q3 at typ, self-heated

* compensation resistors are rsil like the isolation resistors, so that both drops track
* over process and temperature (with rppd, q1 ran 9% low at hot)
* the bypass capacitors stop the loop through the 15 kohm resistor from ringing near 0.4 ghz

* input stage reference
xqref1 ref1 base1 eref1 vss npn13G2 Nx=2 ; a tenth of the two q1 halves, at their current density
xreref1 eref1 vss vss rsil w=6u l=0.66u ; 2.3 ohm, ten times the dc resistance of le and its wires, so their drop does not move the copy
xrref1 ref1 base1 vss rsil w=0.5u l=27u b=39 ; 15 kohm, ten times xriso1
xcbypass1 ref1 base1 cap_cmim w=18u l=18u ; 0.49 pF
xcref1 ref1 vss cap_cmim w=36.5u l=36.5u ; 2.0 pF, under 3 ohm at 28 GHz
xriso1 ref1 vb1 vss rsil w=0.5u l=27u b=3 ; 1.50 kohm

* output stage reference
xqref2 ref2 base2 eref2 vss npn13G2 Nx=2 ; a tenth of the two q3 halves, at their current density
xreref2 eref2 vss vss rsil w=6u l=1.21u ; 2.9 ohm, ten times the dc resistance of le2 and its wires
xrref2 ref2 base2 vss rsil w=0.5u l=27u b=39 ; 15 kohm, ten times xriso2
xcbypass2 ref2 base2 cap_cmim w=18u l=18u ; 0.49 pF
xcref2 ref2 vss cap_cmim w=36.5u l=36.5u ; 2.0 pF, under 3 ohm at 28 GHz
xriso2 ref2 vb2 vss rsil w=0.5u l=27u b=3 ; 1.50 kohm

* enable, en high is active
xenp en_b en vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the legs' gates leave iref in standby, so the diode keeps the sink's current and iref
* its level. at turn-on only the sink pulls the 3 pf of leg gates down from vcc, so the
* pass device is wide enough to add nothing to that slew (1 um took 130 ns at slow)
xpass mirror en_b iref vcc sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xoff mirror en vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reference pull-downs. vb1 and vb2 follow through the isolation resistors, and without
* them each reference capacitor only drains through its own hbt
xpd1 ref1 en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd2 ref2 en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends lepstep_bias
