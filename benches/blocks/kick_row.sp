* kick row: ring of the returning KICK edge over the kicking edge's, fixed tanks at 911 and 919 MHz

vsupply vdd 0 {vdd}

* KICK from the logic's output stage, about 1 kohm with 200 ps edges
vkick kicksrc 0 pulse(0 {vdd} 20n 200p 200p 100n 400n)
rkl kicksrc kickl 1k
rkh kicksrc kickh 1k

* tanks of spice/inductors.spice's 3.0 nH at Q 8, tuned to the ends of the trim's tolerance
ll vdd llr 3.0n
rll llr tl 2.16
cl tl 0 10.17p
xlow kickl tl vdd vdd 0 kick

lh vdd lhr 3.0n
rlh lhr th 2.16
ch th 0 9.99p
xhigh kickh th vdd vdd 0 kick

.control
set num_threads=1
set noaskquit
option method=gear reltol=1e-4
save v(tl) v(th)
tran 5p 165n 0 10p

* The windows run 40 ns from each edge. The returning edge's window also holds its slow step,
* which only raises the ratio.
meas tran low_first_max max v(tl) from=20n to=60n
meas tran low_first_min min v(tl) from=20n to=60n
meas tran low_return_max max v(tl) from=120n to=160n
meas tran low_return_min min v(tl) from=120n to=160n
meas tran high_first_max max v(th) from=20n to=60n
meas tran high_first_min min v(th) from=20n to=60n
meas tran high_return_max max v(th) from=120n to=160n
meas tran high_return_min min v(th) from=120n to=160n

let first_911_mvpp = 1e3*(low_first_max-low_first_min)
let first_919_mvpp = 1e3*(high_first_max-high_first_min)
let ratio_911_db = 20*log10((low_return_max-low_return_min)/(low_first_max-low_first_min))
let ratio_919_db = 20*log10((high_return_max-high_return_min)/(high_first_max-high_first_min))
let return_ratio_db = (ratio_911_db+ratio_919_db)/2+abs(ratio_911_db-ratio_919_db)/2
print first_911_mvpp first_919_mvpp ratio_911_db ratio_919_db return_ratio_db
.endc
.end
