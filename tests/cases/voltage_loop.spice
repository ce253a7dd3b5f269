* two voltage sources in parallel, a singular matrix
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.end
