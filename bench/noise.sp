lepstep noise figure at 28 GHz, both ranges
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

* the source resistor is plain, at the circuit temperature, and the load is noiseless
* core and coils, with the stage currents read on the emitter lines
xcore lg e1_core c1 e2_core c2 sec rf_out tert vcc vss range en iref lepstep_core
vemitter1 e1_core e1 dc 0
vemitter2 e2_core e2 dc 0
xcoils rf_in lg e1 c1 e2 c2 sec tert vcc vss vss_in vss_out lepstep_coils

* each ground pin on its own bump, next to nothing here. make datasheet runs the
* package of the ground bench with --at bump=20e-12
.param bump = 1e-18
lbump vss 0 {bump}
lbump_in vss_in 0 {bump}
lbump_out vss_out 0 {bump}
vin source 0 dc 0 ac 1
rsource source rf_in 50
rload rf_out 0 50 noisy=0

.control
set wr_vecnames
set wr_singlescale

* high range
noise v(rf_out) vin lin 1 28e9 28e9
wrdata noise_high.txt inoise_spectrum

* low range
reset
alter vrange dc=0
noise v(rf_out) vin lin 1 28e9 28e9
wrdata noise_low.txt inoise_spectrum
.endc
.end
