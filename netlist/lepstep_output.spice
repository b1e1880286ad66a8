* lepstep output stage
.subckt lepstep_output c1 e2 c2 out vb2 vcc vss

* interstage coupling, 0.22 pf: with q3's input it divides the c1 swing, so that q3's
* emitter swing at -20 dbm leaves it 0.4 v at slow
xcc c1 vb2 cap_cmim w=12u l=12u

* gain device, two nx=10 halves for half the base resistance
* le2 at e2 sets the stage gain. 200 ph holds the c2 swing at -20 dbm, so q4 keeps 0.4 v
* at the crossed corners, while q3's emitter swing stays within its headroom at slow
xq3 q3c vb2 e2 vss npn13G2 Nx=10
xq3b q3c vb2 e2 vss npn13G2 Nx=10

* cascode, three nx=10 at low density: its lower vbe is q3's collector-emitter headroom
xq4 c2 cb2 q3c vss npn13G2 Nx=10
xq4b c2 cb2 q3c vss npn13G2 Nx=10
xq4c c2 cb2 q3c vss npn13G2 Nx=10
xrcb2 vcc cb2 vss rsil w=1u l=28u
xccb2 cb2 vss cap_cmim w=26u l=26u

* c2 tuning against lp, with about 17 fF of drawn wiring beside it. the high range
* peaks near 30 ghz at typ, which halves the step's spread between fast and hot
xct c2 vss cap_cmim w=4u l=4u

.ends lepstep_output
