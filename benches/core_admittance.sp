* lna_core tank admittance at 915 MHz: Q-cell unit step and onset estimate

* supply and reference
vsupply vdd 0 {vdd}
iref vdd iref_src 50u
rref iref_src iref 1k

* input port, quiet, behind the DC blocks
rsp inp 0 50
rsn inn 0 50

* core with its inductors, gate bias and Q DAC
xind ap an gp gn sp sn tp tn vdd 0 inductors
xpad inp inn ap an gp gn sp sn vbin 0 input_pad
xcore gp gn sp sn tp tn tab tbb ta0 tb0 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 vdd 0 lna_core
xdac tab tbb ta0 tb0 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 s0 s1 s2 s3 s4 vbn 0 pdb vdd 0 q_dac
xbias iref vbn vbin 0 vdd 0 bias

* QCODE pins
.param qcode=0
vq4 qp4 0 {vdd*floor(qcode/16)}
vq3 qp3 0 {vdd*(floor(qcode/8)-2*floor(qcode/16))}
vq2 qp2 0 {vdd*(floor(qcode/4)-2*floor(qcode/8))}
vq1 qp1 0 {vdd*(floor(qcode/2)-2*floor(qcode/4))}
vq0 qp0 0 {vdd*(qcode-2*floor(qcode/2))}
rq4 qp4 s4 1k
rq3 qp3 s3 1k
rq2 qp2 s2 1k
rq1 qp1 s1 1k
rq0 qp0 s0 1k

* tank probe
* A differential current into tp and tn reads the tank's admittance. Without the bank the
* tank does not resonate at 915 MHz, so the real part is read there and not at resonance.
itank tn tp dc 0 ac 1

.control
set num_threads=1
set noaskquit

* base units, as xqb in spice/lna_core.spice
let nbase = 4

ac lin 1 915meg 915meg
let g_low = 2*real(1/(v(tp)-v(tn)))
set low = $&g_low
alterparam qcode=31
reset
ac lin 1 915meg 915meg
let g_high = 2*real(1/(v(tp)-v(tn)))
let g_low = $low

let g_unit = (g_low-g_high)/31
let g_code0_ms = 1e3*g_low
let g_code31_ms = 1e3*g_high
let g_unit_us = 1e6*g_unit
let g_tank_ms = 1e3*(g_low+nbase*g_unit)
let onset_codes = (g_low+nbase*g_unit)/g_unit-nbase
print g_code0_ms g_code31_ms g_unit_us g_tank_ms onset_codes
.endc
.end
