lepstep s-parameters, both ranges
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
vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
vout rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
let Rbase = 50

* high range, in 0.1 ghz steps so that 26.5 to 29.5 ghz holds 31 points
sp lin 591 1e9 60e9
wrs2p sp_high.s2p

* low range
reset
alter vrange dc=0
sp lin 591 1e9 60e9
let Rbase = 50
wrs2p sp_low.s2p
.endc
.end
