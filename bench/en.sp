lepstep turn-off, standby and turn-on through the en pin, and the 28 GHz gain in both states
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

* en pin through 1 kohm with 100 ps edges, low from 1 ns to 41 ns.
* the ac runs read the dc value
ven endrive 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.1n 0 41n 0 41.1n {vdd})
ren endrive en 1k

* core and coils, with the stage currents read on the emitter lines
xcore lg e1_core c1 e2_core c2 sec rf_out tert vcc 0 range en iref lepstep_core
vemitter1 e1_core e1 dc 0
vemitter2 e2_core e2 dc 0
xcoils rf_in lg e1 c1 e2 c2 sec tert vcc 0 0 0 lepstep_coils
* 50 ohm source for the ac runs, off in the transient
vin source 0 dc 0 ac 1
rsource source rf_in 50
rload rf_out 0 50

.options method=gear
.control
set wr_vecnames
set wr_singlescale

* stage currents and reference nodes at the nominal and a 5% lower reference
* one turn-on tolerance for both stages, from both currents moved together
dc isink 95u 100u 5u
wrdata en_bias.txt i(vemitter1) i(vemitter2) v(xcore.xbias.ref1) v(xcore.xbias.ref2)

* active, high range, nominal and lower reference
ac lin 1 28e9 28e9
let s21_db = db(2*v(rf_out)/v(source))
let s21_deg = 180/pi*ph(2*v(rf_out)/v(source))
wrdata en_high_nominal.txt s21_db s21_deg
alter isink dc=95u
ac lin 1 28e9 28e9
let s21_db = db(2*v(rf_out)/v(source))
let s21_deg = 180/pi*ph(2*v(rf_out)/v(source))
wrdata en_high_reduced.txt s21_db s21_deg

* standby, high range then low range
alter isink dc=100u
alter ven dc=0
ac lin 1 28e9 28e9
let s21_db = db(2*v(rf_out)/v(source))
let s21_deg = 180/pi*ph(2*v(rf_out)/v(source))
wrdata en_standby_high.txt s21_db s21_deg
alter vrange dc=0
ac lin 1 28e9 28e9
let s21_db = db(2*v(rf_out)/v(source))
let s21_deg = 180/pi*ph(2*v(rf_out)/v(source))
wrdata en_standby_low.txt s21_db s21_deg

* active, low range, nominal and lower reference
reset
alter vrange dc=0
ac lin 1 28e9 28e9
let s21_db = db(2*v(rf_out)/v(source))
let s21_deg = 180/pi*ph(2*v(rf_out)/v(source))
wrdata en_low_nominal.txt s21_db s21_deg
alter isink dc=95u
ac lin 1 28e9 28e9
let s21_db = db(2*v(rf_out)/v(source))
let s21_deg = 180/pi*ph(2*v(rf_out)/v(source))
wrdata en_low_reduced.txt s21_db s21_deg

* en toggled, high range, from the active operating point
reset
set probes = ( v(en) i(vsupply) i(vemitter1) i(vemitter2) v(xcore.xbias.ref1) v(xcore.xbias.ref2) )
save $probes
tran 10p 141n
wrdata en_tran.txt $probes

* standby in the low range, where the tuning switch returns the plate divider to vss
reset
alter @ven[pwl] = [ 0 0 12n 0 ]
alter vrange dc=0
save i(vsupply)
tran 10p 12n
wrdata en_standby_low_tran.txt i(vsupply)
.endc
.end
