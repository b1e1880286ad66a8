* lepstep drawn core
.subckt lepstep_core lg e1 c1 e2 c2 out tert vcc vss range iref
xinput lg e1 c1 vb1 vcc vss lepstep_input
xoutput c1 e2 c2 out vb2 vcc vss lepstep_output
xswitch tert range vcc vss lepstep_switch
xbias iref vb1 vb2 vcc vss lepstep_bias

* supply decoupling, four 2.4 pf units
xdec1 vcc vss cap_cmim w=40u l=40u
xdec2 vcc vss cap_cmim w=40u l=40u
xdec3 vcc vss cap_cmim w=40u l=40u
xdec4 vcc vss cap_cmim w=40u l=40u
.ends lepstep_core
