* deck with a malformed resistor line
vin in 0 dc 0 ac 1
r1 in out
c1 out 0 10n
.end
