* RC low-pass, corner 1/(2 pi rval cval)
.param rval=1k
.param cval=10n
vin in 0 dc 0 ac 1
r1 in out {rval}
c1 out 0 {cval}
.end
