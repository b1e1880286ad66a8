28 ghz tone through a 6 db pad
.param k={pwr(10, 6/20)}

.subckt pad in out
rshunt1 in 0 {50*(k+1)/(k-1)}
rseries1 in mid {50*(k*k-1)/(4*k)}
rseries2 mid out {50*(k*k-1)/(4*k)}
rshunt2 out 0 {50*(k+1)/(k-1)}
.ends

vsrc src 0 dc 0 sin(0 0.1 28e9)
rsrc src rf_in 50
xdut rf_in rf_out pad
rload rf_out 0 50

.control
tran 1p 200p
set wr_vecnames
set wr_singlescale
wrdata tone_pad.txt v(rf_out) v(xdut.mid)
.endc
.end
