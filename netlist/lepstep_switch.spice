.subckt lepstep_switch tert c2 sec mo range vcc vss
* range block: the coupling switch on the tertiary, the tuning switch at c2, the output
* switch across the low range's output resistor, and their driver.
* range high turns the coupling and tuning switches off and the output switch on

* minimum inverters, they only charge the gates through their resistors
* drive is the inverse of range, drive_b follows range
xinvp drive range vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn drive range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv2p drive_b drive vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2n drive_b drive vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* coupling switch. about 4.7 kohm, far above the gate reactance at 28 ghz, so the off
* gate floats and follows tert through cgd instead of loading it
xrgate drive gate vss rppd w=0.5u l=9u b=0
* 64 um balances ron (7.7 ohm) against coff (31 ff) on the 200 ph tertiary, 4 um fingers
xswitch tert gate vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* tuning branch. in the low range the shorted tertiary lowers the primary's inductance,
* and 68 ff switched to vss beside the fixed capacitor holds c2's resonance at 28 ghz
xctune c2 plate cap_cmim w=6.74u l=6.74u ; 68 ff, sets the low range's phase against the high range's
* 20 um: its 25 ohm lowers the low range's q to near the high range's, so that a mim
* corner moves both phases alike. a 160 um switch (3 ohm) turned the phase by 11 degrees
* between the mim corners
xtune plate tgate vss vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=3.8p ps=26.2u pd=21.9u
xrtgate drive tgate vss rppd w=0.5u l=9u b=0 ; as xrgate, the off gate floats
* the off plate sits near vcc/2, so c2's swing through the capacitor leaves the off
* switch under 1.65 v. rhigh pair draws about 4 ua
xrhalf1 vcc half vss rhigh w=0.5u l=36u b=0 ; about 100 kohm
xrhalf2 half vss vss rhigh w=0.5u l=36u b=0 ; about 100 kohm
xrplate half plate vss rppd w=0.5u l=38u b=0 ; about 20 kohm, far above the plate's reactance
* output resistor. the shorted tertiary leaves the secondary at about 20 ohm in the low
* range, 25 ohm in series raises it towards 50 ohm and takes about 2.5 db of the step
xrout sec mo vss rppd w=10u l=0.69u ; 25 ohm with its contacts
* 80 um: ron about 6 ohm in the high range, coff about 38 ff in the low range, 4 um fingers
xoutsw sec ogate mo vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.8p ad=15.2p ps=98.4u pd=87.6u
xrogate drive_b ogate vss rppd w=0.5u l=9u b=0 ; as xrgate

.ends lepstep_switch
