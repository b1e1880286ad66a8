lepstep two-tone intermodulation at 28 GHz, low range
.include netlist/lepstep_coils.spice

* supply through the bond wire
vsupply vbond 0 {vdd}
lbond vbond vwire 0.5n
rbond vwire vcc 0.5

* 100 ua drawn out of iref
isink iref 0 100u

* range pin through 1 kohm
vrange rdrive 0 0
rrange rdrive range 1k

* en pin high through 1 kohm
ven endrive 0 {vdd}
ren endrive en 1k

* core and coils
xcore lg e1_core c1 e2_core c2 sec rf_out tert vcc 0 range en iref lepstep_core
vemitter1 e1_core e1 dc 0
vemitter2 e2_core e2 dc 0
xcoils rf_in lg e1 c1 e2 c2 sec tert vcc 0 0 0 lepstep_coils

* two tones 200 mhz apart, so that the tones, the products at 27.8 and 28.4 ghz
* and the beat all repeat every 5 ns, the window that follows 7 ns of settling
* -30 dbm available per tone, 20 mv emf each
vtone1 source mid dc 0 sin(0 20m 28.0e9)
vtone2 mid 0 dc 0 sin(0 20m 28.2e9)
rsource source rf_in 50
rload rf_out 0 50

* reltol tightened from the project's 1e-4, whose newton tolerance moved the products
* by 0.7 db when the step was halved from 0.25 to 0.125 ps
.options method=gear reltol=1e-6
.control
set wr_vecnames
set wr_singlescale
set probes = ( v(rf_out) v(source) )
save $probes

tran 0.25p 12n
wrdata twotone_m30.txt $probes

* -25 dbm per tone, 35.57 mv emf each
reset
save $probes
alter vtone1 sin = [ 0 35.57m 28.0e9 ]
alter vtone2 sin = [ 0 35.57m 28.2e9 ]
tran 0.25p 12n
wrdata twotone_m25.txt $probes
.endc
.end
