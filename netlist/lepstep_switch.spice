.subckt lepstep_switch tert c2 sec mo range en_b mirror vcc vss
* range block: the coupling switch on the tertiary, the tuning switch at c2, the output
* switch across the low range's output resistor, and the gain control driver.
* range at vdd turns the coupling and tuning switches off and the output switch on, range
* at vss the reverse, and between 0.15 and 0.85 of vdd the three gates move on their laws

* range and reference dividers. both scale with vcc, so the law is ratiometric. the
* reference divider is cut in standby
xrsense1 range sense vss rhigh w=0.5u l=59.74u b=0 ; 0.35 of range
xrsense2 sense vss vss rhigh w=0.5u l=32.17u b=0 ; the pin sees about 300 kohm
xrefsw reftop en_b vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrref1 reftop ref vss rhigh w=0.5u l=75.83u b=0
xrref2 ref vss vss rhigh w=0.5u l=16.08u b=0 ; 0.175 of vcc, the window's centre at half of vdd

* degenerated pmos pair from one 10 ua tail off the bias multiplier, which standby turns off.
* the tail carries its whole current to one side outside the window, so both ends are hard.
* the pin is divided to 0.35 of itself so that the tail keeps its 0.3 v of saturation at slow
xtail tail mirror vcc vcc sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrdeg1 tail sense_source vss rppd w=0.5u l=25.25u b=0 ; 12.8 kohm each, about half the window against the pair's own 2nUT
xrdeg2 tail ref_source vss rppd w=0.5u l=25.25u b=0
xpsense sense_drain sense sense_source vcc sg13_lv_pmos w=20u l=0.5u ng=4 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xpref ref_drain ref ref_source vcc sg13_lv_pmos w=20u l=0.5u ng=4 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xnsense sense_drain sense_drain vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnref ref_drain ref_drain vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate generators. each node takes 10 ua from the multiplier and 1.3 times one side of the
* pair, so it is pulled hard to vss from 77% of that side on. the rest runs through a resistor
* into a diode-connected replica of its switch, so the gate is the switch's own threshold
* plus a resistive overdrive, and the law follows the switch over process and temperature
* coupling and tuning follow the reference side, on towards vss
xsourcec drive_c mirror vcc vcc sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsinkc drive_c ref_drain vss vss sg13_lv_nmos w=1.3u l=1u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xrdrivec drive_c replicac vss rppd w=0.5u l=33.7u b=3 ; 70 kohm, 0.6 v of overdrive at 10 ua
xreplicac replicac replicac vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsourcet drive_t mirror vcc vcc sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsinkt drive_t ref_drain vss vss sg13_lv_nmos w=1.3u l=1u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xrdrivet drive_t replicat vss rppd w=0.5u l=33.7u b=3 ; as the coupling gate, so both branches turn the phase together
xreplicat replicat replicat vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output follows the sense side, on towards vcc. 210 kohm takes its gate to vcc before the
* window ends
xsourceo drive_o mirror vcc vcc sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsinko drive_o sense_drain vss vss sg13_lv_nmos w=1.3u l=1u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xrdriveo drive_o replicao vss rhigh w=0.5u l=64u b=0
xreplicao replicao replicao vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* coupling switch. about 4.7 kohm, far above the gate reactance at 28 ghz, so the off
* gate floats and follows tert through cgd instead of loading it
xrgate drive_c gate vss rppd w=0.5u l=9u b=0
* 64 um balances ron (7.7 ohm) against coff (31 ff) on the 200 ph tertiary, 4 um fingers
xswitch tert_switch gate vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
* 30 ohm keeps the shorted branch above the tertiary's 35 ohm, where a half-on switch
* absorbs the most power, so the gain falls monotonically as the gate rises
xrcouple tert tert_switch vss rppd w=10u l=0.885u b=0

* tuning branch. in the low range the shorted tertiary lowers the primary's inductance,
* and 68 ff switched to vss beside the fixed capacitor holds c2's resonance at 28 ghz
xctune c2 plate cap_cmim w=6.74u l=6.74u ; 68 ff, sets the low range's phase against the high range's
* 20 um: its 25 ohm lowers the low range's q to near the high range's, so that a mim
* corner moves both phases alike
xtune plate_switch tgate vss vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=3.8p ps=26.2u pd=21.9u
* 60 ohm puts the on branch at the 84 ohm of the capacitor's reactance, the lossiest
* point, so the half-on switch never dips the gain below the low range
xrtune plate plate_switch vss rppd w=10u l=2.04u b=0
xrtgate drive_t tgate vss rppd w=0.5u l=9u b=0 ; as xrgate, the off gate floats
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
xrogate drive_o ogate vss rppd w=0.5u l=9u b=0 ; as xrgate

.ends lepstep_switch
