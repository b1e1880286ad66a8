.subckt lepstep_coils rf_in lg e1 c1 e2 c2 out tert vcc gnd

* inductance of each path, coil and wires together
.param l_lg=250p
.param l_le=120p
.param l_l1=200p
.param l_le2=150p
.param l_lp=250p
.param l_ls=200p
.param l_l3=200p

* transformer couplings, between the coils alone
.param k_ps=0.79
* k(p,3) = k(s,3) sets the step at fixed high-range tuning. an effective coupling of 0.3
* when shorted would need about 0.78 each and detune c2 to 44 ghz.
.param k_p3=0.63
.param k_s3=0.63

* wires between core pins and coils, 5 um topmetal2 about 10 um over the ground plane
* (0.55 ph/um, 2.2 mohm/um), lengths in um from the floorplan. each return is the
* coil's cold end to the vcc or gnd plane.
.param wire_h_per_um=0.55p
.param wire_ohm_per_um=2.2m
.param wire_lg=30
.param wire_e1=15
.param wire_c1=30
.param wire_e2=15
.param wire_c2=25
.param wire_out=20
.param wire_tert=20
.param wire_return=15

* top-metal spiral resistance at dc, about 0.2 to 0.3 ohm for 120 to 150 ph
.param coil_ohm_per_h=1.8e9

* each coil less its wires
.param lt_lg={l_lg-wire_h_per_um*wire_lg}
.param lt_le={l_le-wire_h_per_um*(wire_e1+wire_return)}
.param lt_l1={l_l1-wire_h_per_um*(wire_c1+wire_return)}
.param lt_le2={l_le2-wire_h_per_um*(wire_e2+wire_return)}
.param lt_lp={l_lp-wire_h_per_um*(wire_c2+wire_return)}
.param lt_ls={l_ls-wire_h_per_um*(wire_out+wire_return)}
.param lt_l3={l_l3-wire_h_per_um*(wire_tert+wire_return)}

* input and degeneration coils
xwlg rf_in lg_hot lepstep_wire l={wire_h_per_um*wire_lg} r={wire_ohm_per_um*wire_lg}
xlg lg_hot lg lepstep_coil l={lt_lg} r={coil_ohm_per_h*lt_lg}
xwle e1 le_hot lepstep_wire l={wire_h_per_um*wire_e1} r={wire_ohm_per_um*wire_e1}
xle le_hot le_cold lepstep_coil l={lt_le} r={coil_ohm_per_h*lt_le}
xwleret le_cold gnd lepstep_wire l={wire_h_per_um*wire_return} r={wire_ohm_per_um*wire_return}
xwl1 c1 l1_hot lepstep_wire l={wire_h_per_um*wire_c1} r={wire_ohm_per_um*wire_c1}
xl1 l1_hot l1_cold lepstep_coil l={lt_l1} r={coil_ohm_per_h*lt_l1}
xwl1ret l1_cold vcc lepstep_wire l={wire_h_per_um*wire_return} r={wire_ohm_per_um*wire_return}
xwle2 e2 le2_hot lepstep_wire l={wire_h_per_um*wire_e2} r={wire_ohm_per_um*wire_e2}
xle2 le2_hot le2_cold lepstep_coil l={lt_le2} r={coil_ohm_per_h*lt_le2}
xwle2ret le2_cold gnd lepstep_wire l={wire_h_per_um*wire_return} r={wire_ohm_per_um*wire_return}

* load transformer and tertiary coil, coupled here so the loss ladders stay outside
* the c2 wire is in series with lp but not coupled to l3, so it lowers the step
.param rs_lp={coil_rs(lt_lp)}
.param rs_ls={coil_rs(lt_ls)}
.param rs_l3={coil_rs(lt_l3)}
xwlp c2 lp_hot lepstep_wire l={wire_h_per_um*wire_c2} r={wire_ohm_per_um*wire_c2}
lp lp_hot lp_loss {lt_lp-rs_lp/omega0}
xlploss lp_loss lp_dc lepstep_loss r={rs_lp}
rlpdc lp_dc lp_cold {coil_ohm_per_h*lt_lp}
xwlpret lp_cold vcc lepstep_wire l={wire_h_per_um*wire_return} r={wire_ohm_per_um*wire_return}
xwls out ls_hot lepstep_wire l={wire_h_per_um*wire_out} r={wire_ohm_per_um*wire_out}
ls ls_hot ls_loss {lt_ls-rs_ls/omega0}
xlsloss ls_loss ls_dc lepstep_loss r={rs_ls}
rlsdc ls_dc ls_cold {coil_ohm_per_h*lt_ls}
xwlsret ls_cold gnd lepstep_wire l={wire_h_per_um*wire_return} r={wire_ohm_per_um*wire_return}
* same size as the secondary, so the switch sees about 35 ohm of reactance
xwl3 tert l3_hot lepstep_wire l={wire_h_per_um*wire_tert} r={wire_ohm_per_um*wire_tert}
l3 l3_hot l3_loss {lt_l3-rs_l3/omega0}
xl3loss l3_loss l3_dc lepstep_loss r={rs_l3}
rl3dc l3_dc l3_cold {coil_ohm_per_h*lt_l3}
xwl3ret l3_cold gnd lepstep_wire l={wire_h_per_um*wire_return} r={wire_ohm_per_um*wire_return}
kps lp ls {k_ps}
kp3 lp l3 {k_p3}
ks3 ls l3 {k_s3}

* series loss at 28 ghz beyond the dc resistance, for q = 15
.param omega0={6.283185307*28e9}
.func coil_rs(l) {omega0*l/15-coil_ohm_per_h*l}
.ends lepstep_coils

* inductor whose q is q0 at 28 ghz, with r its dc resistance
.subckt lepstep_coil a b l=100p r=0.2 q0=15
.param omega0={6.283185307*28e9}
.param rs={omega0*l/q0-r}
lcoil a loss {l-rs/omega0}
xloss loss dc lepstep_loss r={rs}
rdc dc b {r}
.ends lepstep_coil

* wire with its dc resistance, at q0 = 25 at 28 ghz
.subckt lepstep_wire a b l=10p r=20m q0=25
xwire a b lepstep_coil l={l} r={r} q0={q0}
.ends lepstep_wire

* skin loss: r in series at 28 ghz and nothing at dc
* the shunting inductor has the same reactance as 2 r there, which gives r + j r
.subckt lepstep_loss a b r=1
rskin a b {2*r}
lskin a b {2*r/(6.283185307*28e9)}
.ends lepstep_loss
