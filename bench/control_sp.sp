lepstep s-parameters and operating point over the range pin from 0 to vdd
.include netlist/lepstep_coils.spice
.csparam vdd_level = {vdd}

* supply through the bond wire
vsupply vbond 0 {vdd}
lbond vbond vwire 0.5n
rbond vwire vcc 0.5

* 100 ua drawn out of iref
isink iref 0 100u

* range pin through 1 kohm, set by the sweep
vrange rdrive 0 0
rrange rdrive range 1k

* en pin high through 1 kohm
ven endrive 0 {vdd}
ren endrive en 1k

* core and coils, with the stage currents read on the emitter lines
xcore lg e1_core c1 e2_core c2 sec rf_out tert vcc 0 range en iref lepstep_core
vemitter1 e1_core e1 dc 0
vemitter2 e2_core e2 dc 0
xcoils rf_in lg e1 c1 e2 c2 sec tert vcc 0 0 0 lepstep_coils
vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
vout rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_vecnames
set wr_singlescale

* 33 pin levels in ascending order: k/30 of vdd for k = 0 to 30, with 0.15 and 0.85
* of vdd placed after 4/30 and after 25/30
setplot new
set table = $curplot
let fraction = vector(33)
let index = 0
while index < 33
  let k = index
  if index > 5
    let k = index - 1
  end
  if index > 27
    let k = index - 2
  end
  let fraction[index] = k/30
  let index = index + 1
end
let fraction[5] = 0.15
let fraction[27] = 0.85
let drive = vector(33)
let pin = vector(33)
let supply = vector(33)
let gate = vector(33)
let tgate = vector(33)
let ogate = vector(33)

* every level: operating point, then 1 to 60 ghz in 0.1 ghz steps, 28 ghz exactly
let index = 0
while index < 33
  set point = $&index
  let level = fraction[index] * const.vdd_level
  alter vrange dc = $&level
  op
  let {$table}.drive[{$table}.index] = v(rdrive)
  let {$table}.pin[{$table}.index] = v(range)
  let {$table}.supply[{$table}.index] = i(vsupply)
  let {$table}.gate[{$table}.index] = v(xcore.xswitch.gate)
  let {$table}.tgate[{$table}.index] = v(xcore.xswitch.tgate)
  let {$table}.ogate[{$table}.index] = v(xcore.xswitch.ogate)
  sp lin 591 1e9 60e9
  let Rbase = 50
  wrs2p control_sp_{$point}.s2p
  setplot $table
  let index = index + 1
end

setscale fraction
wrdata control_op.txt drive pin supply gate tgate ogate
.endc
.end
