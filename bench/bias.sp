lepstep bias block with replicas of both cascode stages

vsupply vcc 0 dc {vdd}
vbias vccbias 0 dc {vdd}
iref iref 0 dc 100u
xbias iref vb1 vb2 vccbias 0 lepstep_bias

* input stage replica, with the coils' series loss
xq1 c1 vb1 e1 0 npn13G2 Nx=10
xq1b c1 vb1 e1 0 npn13G2 Nx=10
le e1 eloss1 120p
rle eloss1 0 1.41
vmeter1 e2 c1 dc 0
xq2 collector2 cascode1 e2 0 npn13G2 Nx=10
xrcascode1 vcc cascode1 0 rsil w=1u l=28u
xccascode1 cascode1 0 cap_cmim w=26u l=26u
l1 vcc collector2 200p
xcblock1 in1 vb1 cap_cmim w=18u l=18u
rsource1 in1 0 50

* output stage replica
xq3 c3 vb2 e3 0 npn13G2 Nx=10
xq3b c3 vb2 e3 0 npn13G2 Nx=10
le2 e3 eloss3 150p
rle2 eloss3 0 1.76
vmeter3 e4 c3 dc 0
xq4 collector4 cascode3 e4 0 npn13G2 Nx=10
xq4b collector4 cascode3 e4 0 npn13G2 Nx=10
xq4c collector4 cascode3 e4 0 npn13G2 Nx=10
xrcascode3 vcc cascode3 0 rsil w=1u l=28u
xccascode3 cascode3 0 cap_cmim w=26u l=26u
lp vcc collector4 250p
xcblock3 in3 vb2 cap_cmim w=16u l=16u
rsource3 in3 0 50

.control
op

let ic_q1_ma = i(vmeter1)*1000
let ic_q3_ma = i(vmeter3)*1000
let bias_current_ma = -i(vbias)*1000
let iref_pin_v = v(vccbias) - v(iref)
let vce_q1_v = v(c1) - v(e1)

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

echo "ic_q1_ma = $&ic_q1_ma"
echo "ic_q3_ma = $&ic_q3_ma"
echo "bias_current_ma = $&bias_current_ma"
echo "iref_pin_v = $&iref_pin_v"
echo "pmos_margin_v = $&pmos_margin_v"
echo "vce_q1_v = $&vce_q1_v"
.endc

.end
