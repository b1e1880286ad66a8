lepstep bias block with both stages as its load
.include netlist/lepstep_bias.spice
.include netlist/lepstep_input.spice
.include netlist/lepstep_output.spice
.include netlist/lepstep_coils.spice

* the bias block has its own supply so its current reads apart
vsupply vcc 0 dc {vdd}
vbias vccbias 0 dc {vdd}
iref iref 0 dc 100u
xbias iref vb1 vb2 vccbias 0 lepstep_bias

* both stages and the coils as loads, emitter currents on the e1 and e2 lines
xinput lg e1_stage c1 vb1 vcc 0 lepstep_input
xoutput c1 e2_stage c2 out vb2 vcc 0 lepstep_output
vemitter1 e1_stage e1 dc 0
vemitter2 e2_stage e2 dc 0
xcoils 0 lg e1 c1 e2 c2 out tert vcc 0 lepstep_coils
rload out 0 50

.control
op

let input_stage_ma = i(vemitter1)*1000
let output_stage_ma = i(vemitter2)*1000
let bias_current_ma = -i(vbias)*1000
let iref_pin_v = v(vccbias) - v(iref)
let vce_q1_v = v(xinput.q1c) - v(e1_stage)

* saturation margin, vsd less vdsat
let margin_diode = v(vccbias) - v(iref) - @n.xbias.xmdiode.nsg13_lv_pmos[vdss]
let margin_leg1 = v(vccbias) - v(xbias.ref1) - @n.xbias.xmleg1.nsg13_lv_pmos[vdss]
let margin_leg2 = v(vccbias) - v(xbias.ref2) - @n.xbias.xmleg2.nsg13_lv_pmos[vdss]
let pmos_margin_v = margin_diode
if margin_leg1 < pmos_margin_v
  let pmos_margin_v = margin_leg1
end
if margin_leg2 < pmos_margin_v
  let pmos_margin_v = margin_leg2
end

echo "input_stage_ma = $&input_stage_ma"
echo "output_stage_ma = $&output_stage_ma"
echo "bias_current_ma = $&bias_current_ma"
echo "iref_pin_v = $&iref_pin_v"
echo "pmos_margin_v = $&pmos_margin_v"
echo "vce_q1_v = $&vce_q1_v"
.endc

.end
