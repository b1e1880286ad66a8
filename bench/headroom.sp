lepstep collector-emitter voltages at -20 dBm, both ranges
.include netlist/lepstep.spice
.include netlist/lepstep_core.spice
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

xdut rf_in rf_out vcc 0 range iref lepstep
* -20 dbm available from 50 ohm, 63.2 mv emf
vin source 0 dc 0 sin(0 63.2m 28e9)
rsource source rf_in 50
rload rf_out 0 50

.options method=gear
.control
set wr_vecnames
set wr_singlescale
set probes = ( v(xdut.xcore.xinput.q1c) v(xdut.e1) v(xdut.c1) v(xdut.xcore.xoutput.q3c) v(xdut.e2) v(xdut.c2) v(xdut.xcore.xbias.ref1) v(xdut.xcore.xbias.eref1) v(xdut.xcore.xbias.ref2) v(xdut.xcore.xbias.eref2) v(rf_out) v(source) @q.xdut.xcore.xoutput.xq4.qnpn13g2[ic] @q.xdut.xcore.xinput.xq1.qnpn13g2[ic] )
save $probes

* high range
tran 0.5p 7n
wrdata headroom_high.txt $probes

* low range
reset
save $probes
alter vrange dc=0
tran 0.5p 7n
wrdata headroom_low.txt $probes
.endc
.end
