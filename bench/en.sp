lepstep turn-off, standby and turn-on through the en pin, and the 28 GHz gain in both states
.include netlist/lepstep_coils.spice

* supply through the bond wire
vsupply vbond 0 {vdd}
lbond vbond vwire 0.5n
rbond vwire vcc 0.5

* 100 ua drawn out of iref
isink iref 0 100u

* range pin through 1 kohm. the ac runs read the dc value, the transients the pwl
vrange rdrive 0 dc {vdd} pwl(0 {vdd} 1n {vdd})
rrange rdrive range 1k

* en pin through 1 kohm with 100 ps edges, low from 1 ns to 41 ns
ven endrive 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.1n 0 41n 0 41.1n {vdd})
ren endrive en 1k

* core and coils, with the stage currents read on the emitter lines
xcore lg e1_core c1 e2_core c2 sec rf_out tert vcc 0 range en iref lepstep_core
vemitter1 e1_core e1 dc 0
vemitter2 e2_core e2 dc 0
xcoils rf_in lg e1 c1 e2 c2 sec tert vcc 0 0 0 lepstep_coils
* 50 ohm source for the ac runs, off in the transient
vin source 0 dc 0 ac 1
rsource source rf_in 50
rload rf_out 0 50

.options method=gear
.control
set wr_vecnames
set wr_singlescale

* search vectors. made before the first analysis, they sit in the const plot,
* where every later plot reads them and let updates them in place
let supply = @vrange[dc]
let point = 0
let pin = 0
let gain = 0
let phase = 0
let previous = 0
let step = 0
let steepest = 0
let steepest_point = 1
let base = 0
let lower = 0
let upper = 0
let steepest_pin = 0
let sweep_stop = 0
let sweep_step = 0
let grid_pin = vector(31)
let grid_db = vector(31)
let grid_deg = vector(31)
let fine_pin = vector(11)
let fine_db = vector(11)
let fine_deg = vector(11)

* steepest pin voltage, 31 points from 0 to vdd at 28 ghz
while point < 31
  let pin = point * supply / 30
  alter vrange dc = pin
  ac lin 1 28e9 28e9
  let gain = db(2*v(rf_out)/v(source))
  let phase = 180/pi*ph(2*v(rf_out)/v(source))
  let grid_pin[point] = pin
  let grid_db[point] = gain
  let grid_deg[point] = phase
  if point > 0
    let step = abs(gain - previous)
    if step > steepest
      let steepest = step
      let steepest_point = point
    end
  end
  let previous = gain
  let point = point + 1
end

* 11 points 5 mv apart (vdd/300) across the steepest step
let base = grid_pin[steepest_point - 1]
let point = 0
let steepest = 0
while point < 11
  let pin = base + point * supply / 300
  alter vrange dc = pin
  ac lin 1 28e9 28e9
  let gain = db(2*v(rf_out)/v(source))
  let phase = 180/pi*ph(2*v(rf_out)/v(source))
  let fine_pin[point] = pin
  let fine_db[point] = gain
  let fine_deg[point] = phase
  if point > 0
    let step = abs(gain - previous)
    if step > steepest
      let steepest = step
      let steepest_point = point
    end
  end
  let previous = gain
  let point = point + 1
end
let lower = fine_pin[steepest_point - 1]
let upper = fine_pin[steepest_point]
let steepest_pin = (lower + upper) / 2
let sweep_stop = lower + 1.25 * supply / 300
let sweep_step = supply / 600

setplot new
let range_pin = grid_pin
let s21_db = grid_db
let s21_deg = grid_deg
wrdata en_grid.txt s21_db s21_deg
setplot new
let range_pin = fine_pin
let s21_db = fine_db
let s21_deg = fine_deg
wrdata en_fine.txt s21_db s21_deg

* dc state at both ends and the middle of the steepest step, and the 28 ghz gain at both ends
dc vrange $&lower $&sweep_stop $&sweep_step
wrdata en_steepest_dc.txt v(xcore.xswitch.gate) v(xcore.xswitch.tgate) v(xcore.xswitch.ogate) i(vemitter1) i(vemitter2) v(xcore.xbias.ref1) v(xcore.xbias.ref2)
alter vrange dc = lower
ac lin 1 28e9 28e9
let s21_db = db(2*v(rf_out)/v(source))
let s21_deg = 180/pi*ph(2*v(rf_out)/v(source))
wrdata en_steepest_lower.txt s21_db s21_deg
alter vrange dc = upper
ac lin 1 28e9 28e9
let s21_db = db(2*v(rf_out)/v(source))
let s21_deg = 180/pi*ph(2*v(rf_out)/v(source))
wrdata en_steepest_upper.txt s21_db s21_deg

* stage currents and reference nodes at the nominal and a 5% lower reference
* one turn-on tolerance for both stages, from both currents moved together
reset
dc isink 95u 100u 5u
wrdata en_bias.txt i(vemitter1) i(vemitter2) v(xcore.xbias.ref1) v(xcore.xbias.ref2)

* active, high range, nominal and lower reference
ac lin 1 28e9 28e9
let s21_db = db(2*v(rf_out)/v(source))
let s21_deg = 180/pi*ph(2*v(rf_out)/v(source))
wrdata en_high_nominal.txt s21_db s21_deg
alter isink dc=95u
ac lin 1 28e9 28e9
let s21_db = db(2*v(rf_out)/v(source))
let s21_deg = 180/pi*ph(2*v(rf_out)/v(source))
wrdata en_high_reduced.txt s21_db s21_deg

* standby, high range then low range
alter isink dc=100u
alter ven dc=0
ac lin 1 28e9 28e9
let s21_db = db(2*v(rf_out)/v(source))
let s21_deg = 180/pi*ph(2*v(rf_out)/v(source))
wrdata en_standby_high.txt s21_db s21_deg
alter vrange dc=0
ac lin 1 28e9 28e9
let s21_db = db(2*v(rf_out)/v(source))
let s21_deg = 180/pi*ph(2*v(rf_out)/v(source))
wrdata en_standby_low.txt s21_db s21_deg

* active, low range, nominal and lower reference
reset
alter vrange dc=0
ac lin 1 28e9 28e9
let s21_db = db(2*v(rf_out)/v(source))
let s21_deg = 180/pi*ph(2*v(rf_out)/v(source))
wrdata en_low_nominal.txt s21_db s21_deg
alter isink dc=95u
ac lin 1 28e9 28e9
let s21_db = db(2*v(rf_out)/v(source))
let s21_deg = 180/pi*ph(2*v(rf_out)/v(source))
wrdata en_low_reduced.txt s21_db s21_deg

* en toggled, high range, from the active operating point
reset
set probes = ( v(en) i(vsupply) i(vemitter1) i(vemitter2) v(xcore.xbias.ref1) v(xcore.xbias.ref2) v(xcore.xswitch.gate) v(xcore.xswitch.tgate) v(xcore.xswitch.ogate) )
save $probes
tran 10p 141n
wrdata en_tran.txt $probes

* from standby in the low range, en and range rise together at 11 ns with range to the
* steepest voltage, then en falls at 111 ns and rises again at 151 ns
reset
alter ven dc=0
alter vrange dc=0
alter @ven[pwl] = [ 0 0 11n 0 11.1n $&supply 111n $&supply 111.1n 0 151n 0 151.1n $&supply ]
alter @vrange[pwl] = [ 0 0 11n 0 11.1n $&steepest_pin ]
set probes = ( v(en) v(rdrive) i(vsupply) i(vemitter1) i(vemitter2) v(xcore.xbias.ref1) v(xcore.xbias.ref2) v(xcore.xswitch.gate) v(xcore.xswitch.tgate) v(xcore.xswitch.ogate) )
save $probes
tran 10p 251n
wrdata en_steepest_tran.txt $probes
.endc
.end
