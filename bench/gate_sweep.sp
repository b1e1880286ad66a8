lepstep range switches swept one gate at a time, the other two held at either range
.include netlist/lepstep_coils.spice
.csparam vdd_level = {vdd}

* supply through the bond wire
vsupply vbond 0 {vdd}
lbond vbond vwire 0.5n
rbond vwire vcc 0.5

* 100 ua drawn out of iref
isink iref 0 100u

* range pin through 1 kohm, at vdd. each gate is then forced past its drive resistor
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
vin source 0 dc 0 ac 1
rsource source rf_in 50
rload rf_out 0 50

* the three gates, forced
vcoupling xcore.xswitch.gate 0 dc 0
vtuning xcore.xswitch.tgate 0 dc 0
voutput xcore.xswitch.ogate 0 dc {vdd}

.control
set wr_vecnames
set wr_singlescale

* each sweep: the swept gate from vss to vdd in 16 steps, the other two held as the high
* range (held 0) or the low range (held 1), s21 at 28 ghz
setplot new
set table = $curplot
foreach gate vcoupling vtuning voutput
  foreach held 0 1
    let level = vector(17)
    let gain = vector(17)
    let phase = vector(17)
    let index = 0
    while index < 17
      let level[index] = index / 16 * const.vdd_level
      let index = index + 1
    end
    let index = 0
    while index < 17
      if $held = 0
        alter vcoupling dc = 0
        alter vtuning dc = 0
        alter voutput dc = $&const.vdd_level
      else
        alter vcoupling dc = $&const.vdd_level
        alter vtuning dc = $&const.vdd_level
        alter voutput dc = 0
      end
      let forced = level[index]
      alter $gate dc = $&forced
      ac lin 1 28e9 28e9
      let {$table}.gain[{$table}.index] = db(2*v(rf_out)/v(source))
      let {$table}.phase[{$table}.index] = 180/pi*ph(2*v(rf_out)/v(source))
      setplot $table
      let index = index + 1
    end
    setscale level
    wrdata gate_sweep_{$gate}_{$held}.txt gain phase
  end
end
.endc
.end
