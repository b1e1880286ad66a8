lepstep whole-circuit tone, range toggled
.include netlist/lepstep_coils.spice

* supply through the bond wire
vsupply vbond 0 {vdd}
lbond vbond vwire 0.5n
rbond vwire vcc 0.5

* 100 ua drawn out of iref
isink iref 0 100u

* range pin through 1 kohm
* high range, then low from 5 ns with a 100 ps edge
vrange rdrive 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rrange rdrive range 1k

* en pin high through 1 kohm
ven endrive 0 {vdd}
ren endrive en 1k

* core and coils, with the stage currents read on the emitter lines
xcore lg e1_core c1 e2_core c2 sec rf_out tert vcc 0 range en iref lepstep_core
vemitter1 e1_core e1 dc 0
vemitter2 e2_core e2 dc 0
xcoils rf_in lg e1 c1 e2 c2 sec tert vcc 0 0 0 lepstep_coils
* -40 dbm available from 50 ohm, off while the range driver settles after the toggle so
* that the run can take long steps there
vgate tone_on 0 pwl(0 1 5.1n 1 5.2n 0 75n 0 75.1n 1)
bin source 0 v = 6.32m * sin(6.283185307 * 28e9 * time) * v(tone_on)
rsource source rf_in 50
rload rf_out 0 50

* trapezoidal integration: the truncation error lets the steps grow to about 2 ps while the
* tone is on, where gear's damping read the tone 0.4 dB low at typ (15.33 dB at a 0.5 ps
* step, 14.93 dB with gear at about 1.4 ps, 15.32 dB with trap; scratch copies of this deck)
.options method=trap
.control
set wr_vecnames
set wr_singlescale
set probes = ( v(rf_out) v(source) v(range) v(xcore.xswitch.gate) v(xcore.xswitch.tgate) v(xcore.xswitch.ogate) )
save $probes
* the truncation error sets the steps while the tone is on, and 10 ps caps them in the quiet stretch
tran 0.5p 79n 0 10p
wrdata function.txt $probes
.endc
.end
