* lepstep top level
.subckt lepstep rf_in rf_out vcc gnd range iref
xcore lg e1 c1 e2 c2 rf_out tert vcc gnd range iref lepstep_core
xcoils rf_in lg e1 c1 e2 c2 rf_out tert vcc gnd lepstep_coils
.ends lepstep
