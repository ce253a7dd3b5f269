* divider whose lower resistor carries a mismatch draw
.param rtop=1k
.param rbottom={agauss(1k, 100, 1)}
vsrc in 0 dc 1 ac 1
r1 in out {rtop}
r2 out 0 {rbottom}
.end
