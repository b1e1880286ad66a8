.subckt lepstep_core lg e1 c1 e2 c2 sec out tert vcc vss range en iref
X238 c2 xoutput_cb2 xoutput_q3c vss npn13g2 nx=10
X239 c2 xoutput_cb2 xoutput_q3c vss npn13g2 nx=10
X240 c2 xoutput_cb2 xoutput_q3c vss npn13g2 nx=10
X241 xinput_q1c vb1 e1 vss npn13g2 nx=10
X242 xinput_q1c vb1 e1 vss npn13g2 nx=10
X243 xoutput_q3c vb2 e2 vss npn13g2 nx=10
X244 xoutput_q3c vb2 e2 vss npn13g2 nx=10
Xbias_xqref2 xbias_ref2 xbias_base2 xbias_eref2 vss npn13g2 nx=2
Xbias_xqref1 xbias_ref1 xbias_base1 xbias_eref1 vss npn13g2 nx=2
Xinput_xq2 c1 xinput_cb xinput_q1c vss npn13g2 nx=10
X246 c2 vss cap_cmim l=7.02u w=7.02u
X247 c2 net_61_3 cap_cmim l=7.17u w=7.17u
X248 sec mo vss rppd l=0.69u w=10u b=0
X249 mo out cap_cmim l=11.83u w=11.83u
.ends lepstep_core
