noise figure of a 50 ohm resistive pad
.param loss_db=6
.param k={pwr(10, loss_db/20)}
.temp 16.85

* the source is a plain resistor at the circuit temperature
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50

* pi pad
rshunt1 rf_in 0 {50*(k+1)/(k-1)}
rseries rf_in rf_out {50*(k*k-1)/(2*k)}
rshunt2 rf_out 0 {50*(k+1)/(k-1)}

rload rf_out 0 50 noisy=0

.control
noise v(rf_out) vsrc lin 1 28e9 28e9
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_high.txt inoise_spectrum
.endc
.end
