lepstep supply power after power-up, both ranges
.include netlist/lepstep_coils.spice

* supply through the bond wire
vsupply vbond 0 {vdd}
lbond vbond vwire 0.5n
rbond vwire vcc 0.5

* 100 ua drawn out of iref
isink iref 0 100u

* range pin through 1 kohm
vrange rdrive 0 {vdd}
rrange rdrive range 1k

* en pin high through 1 kohm
ven endrive 0 {vdd}
ren endrive en 1k

* core and coils, with the stage currents read on the emitter lines
xcore lg e1_core c1 e2_core c2 sec rf_out tert vcc 0 range en iref lepstep_core
vemitter1 e1_core e1 dc 0
vemitter2 e2_core e2 dc 0
xcoils rf_in lg e1 c1 e2 c2 sec tert vcc 0 0 0 lepstep_coils
rsource 0 rf_in 50
rload rf_out 0 50

.options method=gear
.control
set wr_vecnames
set wr_singlescale
set probes = ( i(vsupply) v(vcc) v(iref) i(vemitter1) i(vemitter2) )
save $probes

* high range
tran 1p 3n
wrdata power_high.txt $probes

* low range
reset
save $probes
alter vrange dc=0
tran 1p 3n
wrdata power_low.txt $probes
.endc
.end
