lepstep supply ripple to the output, both ranges
.include netlist/lepstep_coils.spice

* supply through the bond wire, with 1 V of ripple in series with it
vsupply vdc 0 {vdd}
vripple vbond vdc dc 0 ac 1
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

.control
set wr_vecnames
set wr_singlescale

* 400 points a decade from 10 mhz keeps 0.1 and 1 ghz on the grid and resolves a
* supply resonance with a q of 15 to within 0.05 db
* high range
ac dec 400 10meg 10g
let output_current = mag(i(vemitter2))
wrdata ripple_high.txt vm(rf_out) vm(vcc) output_current

* low range
reset
alter vrange dc=0
ac dec 400 10meg 10g
let output_current = mag(i(vemitter2))
wrdata ripple_low.txt vm(rf_out) vm(vcc) output_current
.endc
.end
