* kick testbench: tank ring after each KICK edge, of which only the rising one should ring
* header.spice holds the corner (kit sections, .temp, vdd), written by lna915.blocks
.include header.spice
.include kick.spice

vdd vdd 0 {vdd}

* Tank sides, with 560 ohm standing in for the loaded tank
ltp vdd ltpr 3.0n
rltp ltpr tp 2.16
ctp tp 0 10p
rtp tp vdd 560
ltn vdd ltnr 3.0n
rltn ltnr tn 2.16
ctn tn 0 10p
rtn tn vdd 560

* KICK, one 100 ns clock from the logic driver
vkick kicksrc 0 pulse(0 {vdd} 20n 100p 100p 100n 400n)
rkick kicksrc kick 100

xdut kick tp tn vdd 0 kick

* Second copy, KICK held low, for the load it puts on each tank node
vprobe probe vdd dc 0 ac 1
vprobe_n probe_n vdd dc 0 ac 1
xload 0 probe probe_n vdd 0 kick

.control
set num_threads=1
set noaskquit
set noinit
option method=gear reltol=1e-4
tran 5p 180n 0 10p
let vdiff = v(tp)-v(tn)
meas tran rise_max max vdiff from=20n to=70n
meas tran rise_min min vdiff from=20n to=70n
meas tran fall_max max vdiff from=120n to=170n
meas tran fall_min min vdiff from=120n to=170n
let ring_rise_mvpp = 1e3*(rise_max-rise_min)
let ring_fall_mvpp = 1e3*(fall_max-fall_min)
let return_ratio_db = 20*log10(ring_fall_mvpp/ring_rise_mvpp)
print ring_rise_mvpp ring_fall_mvpp return_ratio_db

* Capacitance the kick adds to tp and tn with KICK low
ac lin 1 915e6 915e6
let cload_ff = 1e15*imag(-i(vprobe))/(2*pi*915e6)
let gload_us = 1e6*real(-i(vprobe))
let cload_tn_ff = 1e15*imag(-i(vprobe_n))/(2*pi*915e6)
let cload_diff_ff = cload_ff-cload_tn_ff
print cload_ff gload_us cload_tn_ff cload_diff_ff
.endc
.end
