* lepstep input stage
.subckt lepstep_input lg e1 c1 vb1 en_b vcc vss

* dc block, part of the input match
xcin lg vb1 cap_cmim w=18u l=18u

* gain device, two nx=10 halves at 2.5 ma each: half the base resistance of one, for noise
xq1 q1c vb1 e1 vss npn13G2 Nx=10
xq1b q1c vb1 e1 vss npn13G2 Nx=10

* cascode, nx=10 so that its vbe at -40 c leaves q1 its headroom
xq2 c1 cb q1c vss npn13G2 Nx=10
xrcb vcc cb vss rsil w=1u l=28u
xccb cb vss cap_cmim w=26u l=26u

* c1 load, about 250 ohm across l1
* it holds the c1 swing, so that -20 dbm leaves q3 its headroom at slow without the old base-emitter capacitor
xrc1 c1 vcc vss rppd w=3.5u l=3u

* standby sink on the cascode node. with q1 and q2 off the node floats, and a tone at
* the input, rectified by q2's base-emitter junction, lifts it until q1 nears 1.5 v.
* the few ua that this long device draws through q2 hold it a vbe below vcc
xsink q1c en_b vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends lepstep_input
