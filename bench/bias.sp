lepstep bias block with both stages as its load
.include netlist/lepstep_bias.spice
.include netlist/lepstep_input.spice
.include netlist/lepstep_output.spice
.include netlist/lepstep_coils.spice

* the bias block has its own supply so its current reads apart
vsupply vcc 0 dc {vdd}
vbias vccbias 0 dc {vdd}
iref iref 0 dc 100u
ven endrive 0 dc {vdd}
ren endrive en 1k
xbias iref vb1 vb2 en en_b mirror vccbias 0 lepstep_bias

* both stages and the coils as loads, emitter currents on the e1 and e2 lines
xinput lg e1_stage c1 vb1 en_b vcc 0 lepstep_input
xoutput c1 e2_stage c2 out rf_out vb2 vcc 0 lepstep_output
vemitter1 e1_stage e1 dc 0
vemitter2 e2_stage e2 dc 0
xcoils 0 lg e1 c1 e2 c2 out tert vcc 0 0 0 lepstep_coils
rload rf_out 0 50

* ac test currents into the reference nodes, 1 A so that the node voltage reads in ohms
iref1test 0 xbias.ref1 dc 0 ac 1
iref2test 0 xbias.ref2 dc 0 ac 0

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

* reference loop peaking, one node driven at a time
* the dc value is the impedance at 1 khz, where it is flat, far below the bypass zero
* near 20 mhz and the loop near 0.4 ghz
ac dec 100 1k 5g
meas ac ref1_dc_ohm find vm(xbias.ref1) at=1k
meas ac ref1_peak_ohm max vm(xbias.ref1) from=10meg to=5g
let ref1_peak_ratio = ref1_peak_ohm / ref1_dc_ohm
set ref1_plot = $curplot

alter iref1test acmag=0
alter iref2test acmag=1
ac dec 100 1k 5g
meas ac ref2_dc_ohm find vm(xbias.ref2) at=1k
meas ac ref2_peak_ohm max vm(xbias.ref2) from=10meg to=5g
let ref2_peak_ratio = ref2_peak_ohm / ref2_dc_ohm

* each analysis keeps its vectors in its own plot, so ref1's ratio is read from the first
let ref1_peak_ratio = {$ref1_plot}.ref1_peak_ratio
let ref_peak_ratio = ref1_peak_ratio
if ref2_peak_ratio > ref_peak_ratio
  let ref_peak_ratio = ref2_peak_ratio
end

echo "ref1_peak_ratio = $&ref1_peak_ratio"
echo "ref2_peak_ratio = $&ref2_peak_ratio"
echo "ref_peak_ratio = $&ref_peak_ratio"
.endc

.end
