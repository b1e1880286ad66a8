operating point that falls back to a transient op
* node a has no dc path, so only the transient op finds a solution
i1 0 a 1m
c1 a 0 1p
v1 b 0 1
r1 b 0 1k

.control
op
.endc
.end
