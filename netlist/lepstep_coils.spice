.subckt lepstep_coils rf_in lg e1 c1 e2 c2 sec tert vcc vss vss_in vss_out

* inductance of each path, coil and wires together
* lg and le match 50 ohm into q1 without a base-emitter capacitor: its higher ft
* asks less le for the same input resistance. le is 78 ph so that the 20 ph of a
* package bump on vss_in, in series with it, keeps s11 under -10 db as well
.param l_lg=290p
.param l_le=78p
* l1 tunes c1 near 28 ghz against q2, q3 and the drawn wiring
.param l_l1=185p
* le2 sets the output stage's gain
.param l_le2=110p
* lp leaves the fixed and switched mim capacitors most of c2's tuning, and ls sets
* the high range's output near 50 ohm
.param l_lp=150p
.param l_ls=110p
.param l_l3=200p

* transformer couplings, between the coils alone, as in a broadside pair. 0.91 gives
* about 0.66 from c2 to sec with the wires in series
.param k_ps=0.91
* k(p,3) = k(s,3) sets the step, with c2 retuned in the low range. 0.78 each gave
* only 0.42 shorted, with an 11 db step
.param k_p3=0.50
.param k_s3=0.50

* wires between the devices and each coil, in um: the drawn run inside the core
* plus 10 um from the core edge to the coil. topmetal2 about 10 um over the
* ground plane, 11 mohm per square. each return is the coil's cold end to its
* plane or pad: l1 and lp to vcc, le2 and l3 to vss, le to vss_in and ls to vss_out.
* le and ls return on their own ground pins, because the output loop's current
* through a ground shared with le feeds back into the input stage
.param wire_height=10
.param wire_sheet=0.011
.param wire_lg=28 width_lg=8
* e1 is 47 um at 5 um and the 19 um strap over the q1 halves at 9.6 um
.param wire_e1=76 width_e1=6
.param wire_c1=64.5 width_c1=5
.param wire_e2=60 width_e2=5
* c2 counts a third of the 62 um bar that feeds the q4 row at four points
.param wire_c2=55 width_c2=3
* sec is a 1 um strap along the output switch, about 10 um to the middle of its fingers
.param wire_out=20 width_out=3
.param wire_tert=13 width_tert=3
.param wire_return=15 width_return=5
.func wire_l(length, width) {0.2e-12*length*ln(8*wire_height/width+width/(4*wire_height))}
.func wire_r(length, width) {wire_sheet*length/width}

* top-metal spiral resistance at dc, about 0.2 to 0.3 ohm for 120 to 150 ph
.param coil_ohm_per_h=1.8e9

* each coil less its wires
.param lw_return={wire_l(wire_return, width_return)}
.param lt_lg={l_lg-wire_l(wire_lg, width_lg)}
.param lt_le={l_le-wire_l(wire_e1, width_e1)-lw_return}
.param lt_l1={l_l1-wire_l(wire_c1, width_c1)-lw_return}
.param lt_le2={l_le2-wire_l(wire_e2, width_e2)-lw_return}
.param lt_lp={l_lp-wire_l(wire_c2, width_c2)-lw_return}
.param lt_ls={l_ls-wire_l(wire_out, width_out)-lw_return}
.param lt_l3={l_l3-wire_l(wire_tert, width_tert)-lw_return}

* input and degeneration coils
xwlg rf_in lg_hot lepstep_wire l={wire_l(wire_lg, width_lg)} r={wire_r(wire_lg, width_lg)}
xlg lg_hot lg lepstep_coil l={lt_lg} r={coil_ohm_per_h*lt_lg}
xwle e1 le_hot lepstep_wire l={wire_l(wire_e1, width_e1)} r={wire_r(wire_e1, width_e1)}
xle le_hot le_cold lepstep_coil l={lt_le} r={coil_ohm_per_h*lt_le}
xwleret le_cold vss_in lepstep_wire l={wire_l(wire_return, width_return)} r={wire_r(wire_return, width_return)}
xwl1 c1 l1_hot lepstep_wire l={wire_l(wire_c1, width_c1)} r={wire_r(wire_c1, width_c1)}
xl1 l1_hot l1_cold lepstep_coil l={lt_l1} r={coil_ohm_per_h*lt_l1}
xwl1ret l1_cold vcc lepstep_wire l={wire_l(wire_return, width_return)} r={wire_r(wire_return, width_return)}
xwle2 e2 le2_hot lepstep_wire l={wire_l(wire_e2, width_e2)} r={wire_r(wire_e2, width_e2)}
xle2 le2_hot le2_cold lepstep_coil l={lt_le2} r={coil_ohm_per_h*lt_le2}
xwle2ret le2_cold vss lepstep_wire l={wire_l(wire_return, width_return)} r={wire_r(wire_return, width_return)}

* load transformer and tertiary coil, coupled here so the loss ladders stay outside
* the c2 wire is in series with lp but not coupled to l3, so it lowers the step
.param rs_lp={coil_rs(lt_lp)}
.param rs_ls={coil_rs(lt_ls)}
.param rs_l3={coil_rs(lt_l3)}
xwlp c2 lp_hot lepstep_wire l={wire_l(wire_c2, width_c2)} r={wire_r(wire_c2, width_c2)}
lp lp_hot lp_loss {lt_lp-rs_lp/omega0}
xlploss lp_loss lp_dc lepstep_loss r={rs_lp}
rlpdc lp_dc lp_cold {coil_ohm_per_h*lt_lp}
xwlpret lp_cold vcc lepstep_wire l={wire_l(wire_return, width_return)} r={wire_r(wire_return, width_return)}
xwls sec ls_hot lepstep_wire l={wire_l(wire_out, width_out)} r={wire_r(wire_out, width_out)}
ls ls_hot ls_loss {lt_ls-rs_ls/omega0}
xlsloss ls_loss ls_dc lepstep_loss r={rs_ls}
rlsdc ls_dc ls_cold {coil_ohm_per_h*lt_ls}
xwlsret ls_cold vss_out lepstep_wire l={wire_l(wire_return, width_return)} r={wire_r(wire_return, width_return)}
* the switch sees about 35 ohm of reactance on this coil
xwl3 tert l3_hot lepstep_wire l={wire_l(wire_tert, width_tert)} r={wire_r(wire_tert, width_tert)}
l3 l3_hot l3_loss {lt_l3-rs_l3/omega0}
xl3loss l3_loss l3_dc lepstep_loss r={rs_l3}
rl3dc l3_dc l3_cold {coil_ohm_per_h*lt_l3}
xwl3ret l3_cold vss lepstep_wire l={wire_l(wire_return, width_return)} r={wire_r(wire_return, width_return)}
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
