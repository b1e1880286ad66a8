lepstep s-parameters in a package, both ranges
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

* en pin high through 1 kohm
ven endrive 0 {vdd}
ren endrive en 1k

* core and coils, each ground pin on its own bump to the package ground. the
* ports return off-chip, so every stage's return current crosses a bump
xcore lg e1 c1 e2 c2 sec rf_out tert vcc vss range en iref lepstep_core
xcoils rf_in lg e1 c1 e2 c2 sec tert vcc vss vss_in vss_out lepstep_coils
lbump vss shared 20p
lbump_in vss_in shared 20p
lbump_out vss_out shared 20p
lshared shared 0 1f
vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
vout rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
let Rbase = 50

* own bumps, in 0.1 ghz steps like the sp bench, then every pin merged on one shared
* bump swept in 5 ph steps. the range pin moves once, since the control section
* cannot read the supply parameter back
sp lin 591 1e9 60e9
wrs2p ground_high.s2p
alter lbump = 1e-15
alter lbump_in = 1e-15
alter lbump_out = 1e-15
foreach picohenry 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100
  let henry = $picohenry * 1e-12
  alter lshared = $&henry
  sp lin 237 1e9 60e9
  let Rbase = 50
  set name = ground_shared_{$picohenry}_high.s2p
  wrs2p $name
end

* low range, shared bump first, then own bumps
alter vrange dc=0
foreach picohenry 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100
  let henry = $picohenry * 1e-12
  alter lshared = $&henry
  sp lin 237 1e9 60e9
  let Rbase = 50
  set name = ground_shared_{$picohenry}_low.s2p
  wrs2p $name
end
alter lshared = 1e-15
alter lbump = 20e-12
alter lbump_in = 20e-12
alter lbump_out = 20e-12
sp lin 591 1e9 60e9
let Rbase = 50
wrs2p ground_low.s2p
.endc
.end
