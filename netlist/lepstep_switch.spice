.subckt lepstep_switch tert range vcc vss
* range high turns the switch off
* minimum inverter, it only charges the gate through the resistor
xinvp drive range vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn drive range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* about 4.7 kohm, far above the gate reactance at 28 ghz, so the off gate floats and
* follows tert through cgd instead of loading it
xrgate drive gate vss rppd w=0.5u l=9u b=0

* 64 um balances ron (7.7 ohm) against coff (31 ff) on the 200 ph tertiary, 4 um fingers
xswitch tert gate vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

.ends lepstep_switch
