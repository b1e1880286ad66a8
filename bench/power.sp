lepstep supply power after power-up, both ranges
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
rsource 0 rf_in 50
rload rf_out 0 50

.options method=gear
.control
set wr_vecnames
set wr_singlescale
set probes = ( i(vsupply) v(vcc) v(iref) @q.xdut.xcore.xinput.xq1.qnpn13g2[ic] @q.xdut.xcore.xinput.xq1b.qnpn13g2[ic] @q.xdut.xcore.xoutput.xq3.qnpn13g2[ic] @q.xdut.xcore.xoutput.xq3b.qnpn13g2[ic] )
save $probes

* high range
tran 1p 3n
wrdata power_high.txt $probes

* low range
reset
save $probes
alter vrange dc=0
tran 1p 3n
wrdata power_low.txt $probes
.endc
.end
