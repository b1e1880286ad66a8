lepstep compression sweep at 28 GHz, both ranges
.include netlist/lepstep_coils.spice

* available input power in dbm, set for each run by signoff sim --at pin=...
.param pin = -40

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

* core and coils
xcore lg e1_core c1 e2_core c2 sec rf_out tert vcc 0 range en iref lepstep_core
vemitter1 e1_core e1 dc 0
vemitter2 e2_core e2 dc 0
xcoils rf_in lg e1 c1 e2 c2 sec tert vcc 0 0 0 lepstep_coils

* emf whose available power into 50 ohm is pin
vin source 0 dc 0 sin(0 {sqrt(8 * 50 * pow(10, (pin - 30) / 10))} 28e9)
rsource source rf_in 50
rload rf_out 0 50

.options method=gear
.control
set wr_vecnames
set wr_singlescale
set probes = ( v(xcore.xinput.q1c) v(e1_core) v(c1) v(xcore.xoutput.q3c) v(e2_core) v(c2) v(xcore.xbias.ref1) v(xcore.xbias.eref1) v(xcore.xbias.ref2) v(xcore.xbias.eref2) v(rf_out) v(source) )
save $probes

* high range
tran 0.5p 7n
wrdata sweep_high.txt $probes

* low range
reset
save $probes
alter vrange dc=0
tran 0.5p 7n
wrdata sweep_low.txt $probes
.endc
.end
