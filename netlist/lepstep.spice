* lepstep top level
* three ground pins: the core's, le's return (the input loop) and the secondary's return
* (the output loop with its load), so that neither stage's return current crosses the other's
.subckt lepstep rf_in rf_out vcc vss vss_in vss_out range en iref
xcore lg e1 c1 e2 c2 sec rf_out tert vcc vss range en iref lepstep_core
xcoils rf_in lg e1 c1 e2 c2 sec tert vcc vss vss_in vss_out lepstep_coils
.ends lepstep
