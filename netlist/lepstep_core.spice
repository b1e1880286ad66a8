* lepstep drawn core
.subckt lepstep_core lg e1 c1 e2 c2 sec out tert vcc vss range en iref
xinput lg e1 c1 vb1 en_b vcc vss lepstep_input
xoutput c1 e2 c2 mo out vb2 vcc vss lepstep_output
xswitch tert c2 sec mo range en_b mirror vcc vss lepstep_switch
xbias iref vb1 vb2 en en_b mirror vcc vss lepstep_bias

* supply decoupling, four 2.4 pf units
* the 0.5 nh bond wire rings against the whole 9.6 pf near 2.4 ghz, so the north
* pair is damped. the south pair stays undamped to hold vcc at 28 ghz
xdec1 dec1 vss cap_cmim w=40u l=40u
xdec2 dec2 vss cap_cmim w=40u l=40u
xrdec1 vcc dec1 vss rppd w=20u l=2u ; 29 ohm, 15 ohm for the pair. above the undamped pair's 10 ohm line, since the output stage already loads vcc with about 10 ohm
xrdec2 vcc dec2 vss rppd w=20u l=2u ; as xrdec1
xdec3 vcc vss cap_cmim w=40u l=40u
xdec4 vcc vss cap_cmim w=40u l=40u
.ends lepstep_core
