* RC low-pass driven through a noisy source resistor
.param rval=1k
vsrc in 0 dc 0 ac 1
r1 in out {rval}
c1 out 0 10n
.end
