lepstep noise figure at 28 GHz over the range pin from 0 to vdd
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

* the source resistor is plain, at the circuit temperature, and the load is noiseless
* core and coils, with the stage currents read on the emitter lines
xcore lg e1_core c1 e2_core c2 sec rf_out tert vcc vss range en iref lepstep_core
vemitter1 e1_core e1 dc 0
vemitter2 e2_core e2 dc 0
xcoils rf_in lg e1 c1 e2 c2 sec tert vcc vss vss_in vss_out lepstep_coils

* each ground pin on its own bump, next to nothing here, as in the noise bench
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

* every level: the input-referred noise density at 28 ghz
let index = 0
while index < 33
  set point = $&index
  let level = fraction[index] * const.vdd_level
  alter vrange dc = $&level
  noise v(rf_out) vin lin 1 28e9 28e9
  wrdata control_noise_{$point}.txt inoise_spectrum
  let {$table}.drive[{$table}.index] = @vrange[dc]
  setplot $table
  let index = index + 1
end

setscale fraction
wrdata control_noise_levels.txt drive
.endc
.end
