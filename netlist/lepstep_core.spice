* lepstep drawn core
.subckt lepstep_core lg e1 c1 e2 c2 out tert vcc gnd range iref
xinput lg e1 c1 vb1 vcc gnd lepstep_input
xoutput c1 e2 c2 out vb2 vcc gnd lepstep_output
xswitch tert range vcc gnd lepstep_switch
xbias iref vb1 vb2 vcc gnd lepstep_bias

* supply decoupling, four 2.4 pf units
xdec1 vcc gnd cap_cmim w=40u l=40u
xdec2 vcc gnd cap_cmim w=40u l=40u
xdec3 vcc gnd cap_cmim w=40u l=40u
xdec4 vcc gnd cap_cmim w=40u l=40u
.ends lepstep_core
