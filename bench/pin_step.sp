lepstep range gates after steps of the range pin within the control window
.include netlist/lepstep_coils.spice

* supply through the bond wire
vsupply vbond 0 {vdd}
lbond vbond vwire 0.5n
rbond vwire vcc 0.5

* 100 ua drawn out of iref
isink iref 0 100u

* range pin through 1 kohm with 100 ps edges: 0.35 of vdd, up to 0.65 at 5 ns, back at 205 ns.
* 200 ns an edge, since the output gate's 210 kohm overdrive resistor leaves it still
* moving 60 ns after the edge (a 125 ns run at 8430d6b)
vrange rdrive 0 dc {0.35*vdd} pwl(0 {0.35*vdd} 5n {0.35*vdd} 5.1n {0.65*vdd} 205n {0.65*vdd} 205.1n {0.35*vdd})
rrange rdrive range 1k

* en pin high through 1 kohm
ven endrive 0 {vdd}
ren endrive en 1k

* core and coils, with the stage currents read on the emitter lines
xcore lg e1_core c1 e2_core c2 sec rf_out tert vcc 0 range en iref lepstep_core
vemitter1 e1_core e1 dc 0
vemitter2 e2_core e2 dc 0
xcoils rf_in lg e1 c1 e2 c2 sec tert vcc 0 0 0 lepstep_coils
rsource rf_in 0 50
rload rf_out 0 50

.options method=gear
.control
set wr_vecnames
set wr_singlescale
set probes = ( v(range) v(xcore.xswitch.gate) v(xcore.xswitch.tgate) v(xcore.xswitch.ogate) )
save $probes
* no tone, so 20 ps steps resolve the gates' ns-scale settling
tran 20p 405n
wrdata pin_step.txt $probes
.endc
.end
