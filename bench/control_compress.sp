lepstep compression at 28 GHz at two range pin levels that the deck finds itself
.include netlist/lepstep_coils.spice
.csparam vdd_level = {vdd}

* supply through the bond wire
vsupply vbond 0 {vdd}
lbond vbond vwire 0.5n
rbond vwire vcc 0.5

* 100 ua drawn out of iref
isink iref 0 100u

* range pin through 1 kohm, set by the search
vrange rdrive 0 {vdd}
rrange rdrive range 1k

* en pin high through 1 kohm
ven endrive 0 {vdd}
ren endrive en 1k

* core and coils, with the stage currents read on the emitter lines
xcore lg e1_core c1 e2_core c2 sec rf_out tert vcc 0 range en iref lepstep_core
vemitter1 e1_core e1 dc 0
vemitter2 e2_core e2 dc 0
xcoils rf_in lg e1 c1 e2 c2 sec tert vcc 0 0 0 lepstep_coils
* -40 dbm available from 50 ohm, 6.32 mv emf. the search reads the ac value
vin source 0 dc 0 ac 1 sin(0 6.32m 28e9)
rsource source rf_in 50
rload rf_out 0 50

.options method=gear
.control
set wr_vecnames
set wr_singlescale
set probes = ( v(rf_out) v(source) v(range) v(rdrive) )
save $probes

* search: s21 at 28 ghz with the pin at k/100 of vdd for k = 0 to 100
setplot new
set search = $curplot
let fraction = vector(101)/100
let s21_db = vector(101)
let index = 0
while index < 101
  let level = fraction[index] * const.vdd_level
  alter vrange dc = $&level
  ac lin 1 28e9 28e9
  let {$search}.s21_db[{$search}.index] = db(2*v(rf_out)/v(source))
  setplot $search
  let index = index + 1
end
setscale fraction
wrdata control_compress_search.txt s21_db

* drop level: scanning down from vdd, the first point 0.5 db or more below s21 at vdd
let found = -1
let index = 100
while index ge 0
  if found lt 0
    if s21_db[index] le s21_db[100] - 0.5
      let found = index
    end
  end
  let index = index - 1
end

* steep level: the midpoint of the neighbours with the largest change of s21
let steepest = 0
let widest = -1
let index = 0
while index lt 100
  let change = abs(s21_db[index + 1] - s21_db[index])
  if change gt widest
    let widest = change
    let steepest = index
  end
  let index = index + 1
end

* both levels in volts, or no file where s21 never falls 0.5 db
if found ge 0
  let drop_v = fraction[found] * const.vdd_level
  let steep_v = (fraction[steepest] + fraction[steepest + 1]) / 2 * const.vdd_level
  set drop_level = $&drop_v
  set steep_level = $&steep_v
  setplot new
  let choice = vector(2)
  let level_v = vector(2)
  let level_v[0] = {$search}.drop_v
  let level_v[1] = {$search}.steep_v
  wrdata control_compress_levels.txt level_v

  * -40 and -20 dbm at each level, each from its own operating point. a tran that follows
  * another in the same run started from a broken state (in a scratch copy at typ the
  * output gate fell 1.9 v below its operating point in the first ns), so each begins
  * with reset and sets both sources again. 5 ns, since the gain of the compression
  * bench settles within 3 ns, and the post refuses one still moving
  reset
  save $probes
  alter vrange dc = $drop_level
  alter vin sin = [ 0 6.32m 28e9 ]
  tran 0.5p 5n
  wrdata control_compress_drop_m40.txt $probes
  reset
  save $probes
  alter vrange dc = $drop_level
  alter vin sin = [ 0 63.2m 28e9 ]
  tran 0.5p 5n
  wrdata control_compress_drop_m20.txt $probes
  reset
  save $probes
  alter vrange dc = $steep_level
  alter vin sin = [ 0 63.2m 28e9 ]
  tran 0.5p 5n
  wrdata control_compress_steep_m20.txt $probes
  reset
  save $probes
  alter vrange dc = $steep_level
  alter vin sin = [ 0 6.32m 28e9 ]
  tran 0.5p 5n
  wrdata control_compress_steep_m40.txt $probes
else
  echo s21 never falls 0.5 db below its value at vdd, so no level is chosen
end
.endc
.end
