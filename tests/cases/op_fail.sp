transient whose operating point cannot converge
* two sources fight over one node, so no operating point exists
v1 a 0 1
v2 a 0 2
r1 a b 1k
c1 b 0 1p

.control
tran 1p 10p
.endc
.end
