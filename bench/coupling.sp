lepstep coupling switch and load transformer
.include netlist/lepstep_switch.spice
.include netlist/lepstep_coils.spice
.include netlist/lepstep_bias.spice

* supply and range levels
vvcc vcc 0 {vdd}
vrange_high range_high 0 {vdd}
vrange_low range_low 0 0
ven en_drive 0 {vdd}

* the step is read on the design's own tank: the drawn core, biased, with a test current
* into c2. q4, the fixed and switched tuning capacitors, the primary's load, the output
* network and c2's wiring are then the extraction's, and the input stage carries no signal

* bias block, active, for the range drivers of the lone switches
ibias iref 0 100u
xbias iref vb1 vb2 en_drive en_b mirror vcc 0 lepstep_bias

* loaded tank, high range
ic2_high 0 c2_high dc 0 ac 1
isink_high iref_high 0 100u
xcore_high lg_high e1_high c1_high e2_high c2_high sec_high out_high tert_high vcc 0 range_pin_high en_pin_high iref_high lepstep_core
xcoils_high in_high lg_high e1_high c1_high e2_high c2_high sec_high tert_high vcc 0 0 0 lepstep_coils
rin_high in_high 0 50
rload_high out_high 0 50
rrange_high range_high range_pin_high 1k
ren_high en_drive en_pin_high 1k

* loaded tank, low range
ic2_low 0 c2_low dc 0 ac 1
isink_low iref_low 0 100u
xcore_low lg_low e1_low c1_low e2_low c2_low sec_low out_low tert_low vcc 0 range_pin_low en_pin_low iref_low lepstep_core
xcoils_low in_low lg_low e1_low c1_low e2_low c2_low sec_low tert_low vcc 0 0 0 lepstep_coils
rin_low in_low 0 50
rload_low out_low 0 50
rrange_low range_low range_pin_low 1k
ren_low en_drive en_pin_low 1k

* the couplings and the swing test see the coils and the coupling switch alone: the
* range block's tuning branch hangs on vcc and its output network on vss
* open-circuit z11 and z21, high range
ic2_p1_high 0 c2_p1_high dc 0 ac 1
xcoils_p1_high in_p1_high 0 0 vcc 0 c2_p1_high out_p1_high tert_p1_high vcc 0 0 0 lepstep_coils
rin_p1_high in_p1_high 0 50
xswitch_p1_high tert_p1_high vcc 0 0 range_pin_p1_high en_b mirror vcc 0 lepstep_switch
rrange_p1_high range_high range_pin_p1_high 1k

* open-circuit z22 and z12, high range
iout_p2_high 0 out_p2_high dc 0 ac 1
xcoils_p2_high in_p2_high 0 0 vcc 0 c2_p2_high out_p2_high tert_p2_high vcc 0 0 0 lepstep_coils
rin_p2_high in_p2_high 0 50
xswitch_p2_high tert_p2_high vcc 0 0 range_pin_p2_high en_b mirror vcc 0 lepstep_switch
rrange_p2_high range_high range_pin_p2_high 1k

* open-circuit z11 and z21, low range
ic2_p1_low 0 c2_p1_low dc 0 ac 1
xcoils_p1_low in_p1_low 0 0 vcc 0 c2_p1_low out_p1_low tert_p1_low vcc 0 0 0 lepstep_coils
rin_p1_low in_p1_low 0 50
xswitch_p1_low tert_p1_low vcc 0 0 range_pin_p1_low en_b mirror vcc 0 lepstep_switch
rrange_p1_low range_low range_pin_p1_low 1k

* open-circuit z22 and z12, low range
iout_p2_low 0 out_p2_low dc 0 ac 1
xcoils_p2_low in_p2_low 0 0 vcc 0 c2_p2_low out_p2_low tert_p2_low vcc 0 0 0 lepstep_coils
rin_p2_low in_p2_low 0 50
xswitch_p2_low tert_p2_low vcc 0 0 range_pin_p2_low en_b mirror vcc 0 lepstep_switch
rrange_p2_low range_low range_pin_p2_low 1k

* off switch under a large swing, high range
* 5 ma peak is the whole output-stage bias, more than q4 can swing in class a
ic2_swing 0 c2_swing dc 0 sin(0 5m 28e9)
* about the high range's tank capacitance against the 150 ph primary
cswing c2_swing 0 150f
xcoils_swing in_swing 0 0 vcc 0 c2_swing out_swing tert_swing vcc 0 0 0 lepstep_coils
rin_swing in_swing 0 50
rload_swing out_swing 0 50
xswitch_swing tert_swing vcc 0 0 range_pin_swing en_b mirror vcc 0 lepstep_switch
rrange_swing range_high range_pin_swing 1k

* coil q, one coil of the transformer driven at a time with the others open
iq_lg 0 q_lg dc 0 ac 1
iq_e1 0 q_e1 dc 0 ac 1
iq_c1 0 q_c1 dc 0 ac 1
iq_e2 0 q_e2 dc 0 ac 1
iq_c2 0 q_c2 dc 0 ac 1
xcoils_q 0 q_lg q_e1 q_c1 q_e2 q_c2 q_out q_tert vcc 0 0 0 lepstep_coils
iq_out 0 qs_out dc 0 ac 1
xcoils_qs 0 qs_lg qs_e1 qs_c1 qs_e2 qs_c2 qs_out qs_tert vcc 0 0 0 lepstep_coils
iq_tert 0 q3_tert dc 0 ac 1
xcoils_q3 0 q3_lg q3_e1 q3_c1 q3_e2 q3_c2 q3_out q3_tert vcc 0 0 0 lepstep_coils

.control
save v(c2_high) v(out_high) v(c2_low) v(out_low)
+ v(c2_p1_high) v(out_p1_high) v(c2_p2_high) v(out_p2_high)
+ v(c2_p1_low) v(out_p1_low) v(c2_p2_low) v(out_p2_low)
+ v(q_lg) v(xcoils_q.lg_hot) v(xcoils_q.le_hot) v(xcoils_q.le_cold) v(xcoils_q.l1_hot) v(xcoils_q.l1_cold)
+ v(xcoils_q.le2_hot) v(xcoils_q.le2_cold) v(xcoils_q.lp_hot) v(xcoils_q.lp_cold)
+ v(xcoils_qs.ls_hot) v(xcoils_qs.ls_cold) v(xcoils_q3.l3_hot) v(xcoils_q3.l3_cold)
+ v(tert_swing) v(xswitch_swing.gate) @n.xswitch_swing.xswitch.nsg13_lv_nmos[vth]

* figures at 28 ghz
ac lin 1 28e9 28e9
let omega = 2*pi*28e9
let z21_high = abs(v(out_high))
let z21_low = abs(v(out_low))
let step = 20*log10(z21_high/z21_low)
let k_high = imag(v(c2_p2_high))/sqrt(imag(v(c2_p1_high))*imag(v(out_p2_high)))
let k_low = imag(v(c2_p2_low))/sqrt(imag(v(c2_p1_low))*imag(v(out_p2_low)))
echo "z21_high_ohm = $&z21_high"
echo "z21_low_ohm = $&z21_low"
echo "step_db = $&step"
echo "k_eff_high = $&k_high"
echo "k_eff_low = $&k_low"

* each coil's q between its own ends, wires left out
let z = v(q_lg) - v(xcoils_q.lg_hot)
let q_lg = imag(z)/real(z)
let z = v(xcoils_q.le_hot) - v(xcoils_q.le_cold)
let q_le = imag(z)/real(z)
let z = v(xcoils_q.l1_hot) - v(xcoils_q.l1_cold)
let q_l1 = imag(z)/real(z)
let z = v(xcoils_q.le2_hot) - v(xcoils_q.le2_cold)
let q_le2 = imag(z)/real(z)
let z = v(xcoils_q.lp_hot) - v(xcoils_q.lp_cold)
let q_lp = imag(z)/real(z)
let z = v(xcoils_qs.ls_hot) - v(xcoils_qs.ls_cold)
let q_ls = imag(z)/real(z)
let z = v(xcoils_q3.l3_hot) - v(xcoils_q3.l3_cold)
let q_l3 = imag(z)/real(z)
echo "q_lg = $&q_lg"
echo "q_le = $&q_le"
echo "q_l1 = $&q_l1"
echo "q_le2 = $&q_le2"
echo "q_lp = $&q_lp"
echo "q_ls = $&q_ls"
echo "q_l3 = $&q_l3"

* tank peak by parabola through the largest sample
ac lin 1001 10e9 60e9
let f_step = real(frequency[1] - frequency[0])
foreach node c2_high c2_low
  let z = abs(v($node))
  let last = length(z) - 2
  let top = 1
  let i = 1
  while i <= last
    if z[i] > z[top]
      let top = i
    end
    let i = i + 1
  end
  let below = z[top-1]
  let peak = z[top]
  let above = z[top+1]
  let shift = 0.5*(below - above)/(below - 2*peak + above)
  let f_peak = (real(frequency[top]) + shift*f_step)/1e9
  * a peak on the edge of the sweep is no resonance, so its figure is left out
  if top = 1 or top = last
    echo "error: $node peaks at the edge of the sweep"
  else
    if $node eq c2_high
      echo "f_res_high_ghz = $&f_peak"
    else
      echo "f_res_low_ghz = $&f_peak"
    end
  end
end

* off switch, tert is the source while it swings below vss
op
let vth = @n.xswitch_swing.xswitch.nsg13_lv_nmos[vth]
echo "vth_off_v = $&vth"
tran 0.5p 1.5n 0 0.5p
let vgs_off = v(xswitch_swing.gate) - (v(tert_swing) - abs(v(tert_swing)))/2
let vgs_off_max = vecmax(vgs_off)
echo "vgs_off_max_v = $&vgs_off_max"
.endc
.end
