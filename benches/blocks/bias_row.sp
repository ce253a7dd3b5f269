* bias row: input-pair current set through vbin from a 50 uA reference behind 1 kohm, power-down and wake-up

* supply and reference
* The bias takes its supply through vbdd, which reads its own current in power-down.
vsupply vdd 0 {vdd}
vbdd vdd vddb 0
iref vdd iref_src 50u
rref iref_src iref 1k
* A starting guess for the reference: from zero, the operating point at ss_cold fails.
.nodeset v(iref)=0.6 v(vbn)=0.55

* power-down: low for the operating point, high in the transient until it falls at 1 us
vpd pd 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)

* input port at rest, with the drawn pads' DC blocks, padding and gate resistors
rsp inp 0 50
rsn inn 0 50
xpad inp inn ap an gp gn sp sn vbin 0 input_pad

* core with its inductors and the Q DAC
* The source inductors return through vsp and vsn, which read each input device's current.
xind ap an gp gn lsp lsn tp tn vdd 0 inductors
vsp sp lsp 0
vsn sn lsn 0
xcore gp gn sp sn tp tn tab tbb ta0 tb0 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 vdd 0 lna_core
xdac tab tbb ta0 tb0 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 s0 s1 s2 s3 s4 vbn 0 pdb vdd 0 q_dac
rq0 s0 0 1k
rq1 s1 0 1k
rq2 s2 0 1k
rq3 s3 0 1k
rq4 s4 0 1k

xdut iref vbn vbin pd vddb 0 bias

.control
set num_threads=1
set noaskquit

* normal operation
op
let input_bias_ma = 1e3*(i(vsp)+i(vsn))/2
let vbn_v = v(vbn)
let vbin_v = v(vbin)
print input_bias_ma vbn_v vbin_v
set vbn_settled = $&vbn_v
set vbin_settled = $&vbin_v
let gate_op = v(gp)
set gate_settled = $&gate_op
let current_op = i(vsp)
set current_settled = $&current_op

* power-down, then wake-up from pd falling at 1 us
option method=gear reltol=1e-4
tran 2n 6u 0 2n
let pd_supply_na = 1e9*i(vbdd)[0]
let pd_iref_v = v(iref)[0]
let pd_vbn_mv = 1e3*v(vbn)[0]
let pd_vbin_mv = 1e3*v(vbin)[0]
let pd_input_ua = 1e6*(i(vsp)[0]+i(vsn)[0])/2

* last time each node is outside 1% of its operating point
let awake = time ge 1u
let out_vbn = awake*(abs(v(vbn)-$vbn_settled) gt 0.01*abs($vbn_settled))*time
let out_vbin = awake*(abs(v(vbin)-$vbin_settled) gt 0.01*abs($vbin_settled))*time
let out_gate = awake*(abs(v(gp)-$gate_settled) gt 0.01*abs($gate_settled))*time
let out_current = awake*(abs(i(vsp)-$current_settled) gt 0.01*abs($current_settled))*time
let wake_vbn_us = 1e6*(vecmax(out_vbn)-1u)
let wake_vbin_us = 1e6*(vecmax(out_vbin)-1u)
let wake_gate_us = 1e6*(vecmax(out_gate)-1u)
let wake_current_us = 1e6*(vecmax(out_current)-1u)
let wake_us = vecmax(wake_vbn_us)
if wake_vbin_us > wake_us
  let wake_us = wake_vbin_us
end
if wake_gate_us > wake_us
  let wake_us = wake_gate_us
end
if wake_current_us > wake_us
  let wake_us = wake_current_us
end
print pd_supply_na pd_iref_v pd_vbn_mv pd_vbin_mv pd_input_ua
print wake_vbn_us wake_vbin_us wake_gate_us wake_current_us wake_us
.endc
.end
