.subckt lepstep_coils rf_in lg e1 c1 e2 c2 out tert vcc gnd
.param l_lg=250p
.param l_le=120p
.param l_l1=200p
.param l_le2=150p

* transformer
.param l_lp=250p
.param l_ls=200p
.param l_l3=200p
.param k_ps=0.7
* k(p,3) = k(s,3) = 0.58 gives a 6.5 db step at typ and 5.4 to 7.3 db over corners in the
* whole circuit. an effective coupling of 0.3 when shorted would need about 0.78 each and
* detune c2 to 44 ghz.
.param k_p3=0.58
.param k_s3=0.58

* series loss for q = 15 at 28 ghz
.param coil_q=15
.param ohm_per_henry={6.283185307*28e9/coil_q}

* input and degeneration coils
lg rf_in lg_loss {l_lg}
rlg lg_loss lg {ohm_per_henry*l_lg}
le e1 le_loss {l_le}
rle le_loss gnd {ohm_per_henry*l_le}
l1 c1 l1_loss {l_l1}
rl1 l1_loss vcc {ohm_per_henry*l_l1}
le2 e2 le2_loss {l_le2}
rle2 le2_loss gnd {ohm_per_henry*l_le2}

* load transformer and tertiary coil
lp c2 lp_loss {l_lp}
rlp lp_loss vcc {ohm_per_henry*l_lp}
ls out ls_loss {l_ls}
rls ls_loss gnd {ohm_per_henry*l_ls}
* same size as the secondary, so the switch sees about 35 ohm of reactance
l3 tert l3_loss {l_l3}
rl3 l3_loss gnd {ohm_per_henry*l_l3}
kps lp ls {k_ps}
kp3 lp l3 {k_p3}
ks3 ls l3 {k_s3}
.ends lepstep_coils
