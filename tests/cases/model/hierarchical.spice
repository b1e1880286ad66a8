* a core with one block
.subckt lepstep_stage a b vss
xq1 a inner vss vss npn13G2 nx=10
xr inner b vss rppd w=1u l=2u
.ends lepstep_stage

.subckt lepstep_core lg e1 vss
xinput lg e1 vss lepstep_stage
xc lg vss cap_cmim w=5u l=5u
c9 e1 vss 1e-15
.ends lepstep_core
