supply ripple through the bond wire into a capacitor and a resistive load
* rf_out is a tenth of vcc, and the 25 ohm load carries the stage current
vsupply vdc 0 1.5
vripple vbond vdc dc 0 ac 1
lbond vbond vwire 0.5n
rbond vwire vcc 0.5
cdec vcc 0 9.6p
vemitter2 vcc load dc 0
rstage load 0 25
rtap vcc rf_out 450
rload rf_out 0 50

.control
set wr_vecnames
set wr_singlescale

* high range, 9.6 pf
ac dec 400 10meg 10g
let output_current = mag(i(vemitter2))
wrdata ripple_high.txt vm(rf_out) vm(vcc) output_current

* low range, 4.8 pf
reset
alter cdec = 4.8p
ac dec 400 10meg 10g
let output_current = mag(i(vemitter2))
wrdata ripple_low.txt vm(rf_out) vm(vcc) output_current
.endc
.end
