* lepstep output stage
.subckt lepstep_output c1 e2 c2 mo out vb2 vcc vss

* interstage coupling, 0.22 pf: with q3's input it divides the c1 swing, so that q3's
* emitter swing at -20 dbm leaves it 0.4 v at slow
xcc c1 vb2 cap_cmim w=12u l=12u

* gain device, two nx=10 halves for half the base resistance
* le2 at e2 sets the stage gain. 110 ph takes back the gain that the primary's load
* resistor and the matched output cost, and that resistor holds the c2 swing
xq3 q3c vb2 e2 vss npn13G2 Nx=10
xq3b q3c vb2 e2 vss npn13G2 Nx=10

* cascode, three nx=10 at low density: its lower vbe is q3's collector-emitter headroom
xq4 c2 cb2 q3c vss npn13G2 Nx=10
xq4b c2 cb2 q3c vss npn13G2 Nx=10
xq4c c2 cb2 q3c vss npn13G2 Nx=10
xrcb2 vcc cb2 vss rsil w=1u l=28u
xccb2 cb2 vss cap_cmim w=26u l=26u

* c2 tuning against the 150 ph primary, with q4, the drawn wiring and the off tuning
* branch beside it: the high range peaks at 28 ghz at typ
xct c2 vss cap_cmim w=6.29u l=6.29u ; 59 ff
* load across the primary. the tank alone would show the output about 150 ohm and swing
* with the tuning over the corners; 167 ohm lowers and steadies it for the output match
xrload c2 vcc vss rppd w=2.6u l=1.4u ; 167 ohm with its contacts

* output dc block and series match: its 27 ohm of reactance cancels the secondary's
* leakage inductance in both ranges. rf_out carries no dc
xcout mo out cap_cmim w=13.66u l=13.66u ; 280 ff

.ends lepstep_output
