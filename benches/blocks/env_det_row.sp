* env_det threshold at the tank from a slow ramp of a 915 MHz tone through 480 ohm per side

* supply and reference, as in the whole circuit
vsupply vdd 0 {vdd}
iref vdd iref_src 50u
rref iref_src iref 1k
xbias iref vbn vbin 0 vdd 0 bias

* TEST held high from the start, through the logic's output resistance
ven ensrc 0 {vdd}
ren ensrc en 100

* Tank sides at vdd through the loaded tank's 480 ohm. The tone starts at 38 mVpp
* differential at 10 ns, under any legal threshold, and its peak then rises at ramp mV per ns.
.param ramp=0.125
.param start=19
bsp sp vdd v = 0.5e-3*({start}+{ramp}*max(time*1e9-10, 0))*sin(2*pi*915e6*max(time-10e-9, 0))
bsn sn vdd v = -0.5e-3*({start}+{ramp}*max(time*1e9-10, 0))*sin(2*pi*915e6*max(time-10e-9, 0))
rsp sp tp 480
rsn sn tn 480

xdut tp tn en det vbn vdd 0 env_det
* synchroniser input
cdet det 0 5f

.control
set num_threads=1
set noaskquit
option method=gear
save tp tn det
stop when v(det) > 0.6
tran 20p 600n 0 20p
meas tran tdet when v(det)=0.6 rise=1
let t1 = tdet - 1.093e-9
let tank = v(tp)-v(tn)
meas tran tank_max max tank from=$&t1 to=$&tdet
meas tran tank_min min tank from=$&t1 to=$&tdet
let threshold_tank_mvpp = 1e3*(tank_max-tank_min)
let det_ns = 1e9*tdet
print threshold_tank_mvpp det_ns
.endc
.end
