* deck calling a subcircuit that is not defined
vin in 0 dc 0 ac 1
x1 in out 0 missing_filter
c1 out 0 10n
.end
