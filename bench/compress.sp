lepstep compression at 28 GHz, low range unless range_high is 1
.include netlist/lepstep_coils.spice

* supply through the bond wire
vsupply vbond 0 {vdd}
lbond vbond vwire 0.5n
rbond vwire vcc 0.5

* 100 ua drawn out of iref
isink iref 0 100u

* range pin through 1 kohm. make compress MODE=high runs with --at range_high=1
.param range_high = 0
vrange rdrive 0 {range_high * vdd}
rrange rdrive range 1k

* en pin high through 1 kohm
ven endrive 0 {vdd}
ren endrive en 1k

* core and coils, with the stage currents read on the emitter lines
xcore lg e1_core c1 e2_core c2 sec rf_out tert vcc 0 range en iref lepstep_core
vemitter1 e1_core e1 dc 0
vemitter2 e2_core e2 dc 0
xcoils rf_in lg e1 c1 e2 c2 sec tert vcc 0 0 0 lepstep_coils
* -40 dbm available from 50 ohm, 6.32 mv emf
vin source 0 dc 0 sin(0 6.32m 28e9)
rsource source rf_in 50
rload rf_out 0 50

.options method=gear
.control
set wr_vecnames
set wr_singlescale
set probes = ( v(rf_out) v(source) v(c1) v(xcore.vb2) v(c2) i(vemitter2) i(vemitter1) )
save $probes

* small signal
tran 0.5p 7n
wrdata compress_m40.txt $probes

* -20 dbm, 63.2 mv emf
reset
save $probes
alter vin sin = [ 0 63.2m 28e9 ]
tran 0.5p 7n
wrdata compress_m20.txt $probes
.endc
.end
