transient that stalls past a current step
* the current steps by 1 a at 0.5 v, so no solution exists past the threshold
v1 in 0 pwl(0 0 10n 2)
r1 in a 1k
b1 a 0 i=(v(a) > 0.5) ? 1 : 0

.control
tran 10p 10n
set wr_vecnames
set wr_singlescale
wrdata timestep.txt v(a)
.endc
.end
