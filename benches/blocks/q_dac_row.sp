* q_dac row: tail-current step error over all 32 codes, tails held by the Q cell at rest

* supply and reference
vsupply vdd 0 {vdd}
iref vdd iref_src 50u
rref iref_src iref 1k
xbias iref vbn vbin 0 vdd 0 bias

* input port at rest behind the DC blocks
xcbp inp ap cap_cmim w=81.6u l=81.6u
xcbn inn an cap_cmim w=81.6u l=81.6u
rsp inp 0 50
rsn inn 0 50

* core with its inductors and the pads' 30 kohm gate bias; each tail is read through a zero-volt source
xind ap an gp gn sp sn tp tn vdd 0 inductors
rbp vbin gp 30k
rbn vbin gn 30k
xcore gp gn sp sn tp tn qab qbb qa0 qb0 qa1 qb1 qa2 qb2 qa3 qb3 qa4 qb4 vdd 0 lna_core
vtab qab tab 0
vtbb qbb tbb 0
vta0 qa0 ta0 0
vtb0 qb0 tb0 0
vta1 qa1 ta1 0
vtb1 qb1 tb1 0
vta2 qa2 ta2 0
vtb2 qb2 tb2 0
vta3 qa3 ta3 0
vtb3 qb3 tb3 0
vta4 qa4 ta4 0
vtb4 qb4 tb4 0
xdut tab tbb ta0 tb0 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 s0 s1 s2 s3 s4 vbn 0 pdb vdd 0 q_dac

* QSEL bits from one swept code, each through 1 kohm
vcode code 0 0
bq0 qp0 0 v={vdd}*(floor(v(code)+0.5)-2*floor((floor(v(code)+0.5))/2))
bq1 qp1 0 v={vdd}*(floor((floor(v(code)+0.5))/2)-2*floor((floor(v(code)+0.5))/4))
bq2 qp2 0 v={vdd}*(floor((floor(v(code)+0.5))/4)-2*floor((floor(v(code)+0.5))/8))
bq3 qp3 0 v={vdd}*(floor((floor(v(code)+0.5))/8)-2*floor((floor(v(code)+0.5))/16))
bq4 qp4 0 v={vdd}*floor((floor(v(code)+0.5))/16)
rq0 qp0 s0 1k
rq1 qp1 s1 1k
rq2 qp2 s2 1k
rq3 qp3 s3 1k
rq4 qp4 s4 1k

.control
set num_threads=1
set noaskquit
dc vcode 0 31 1
let itot = i(vtab)+i(vtbb)+i(vta0)+i(vtb0)+i(vta1)+i(vtb1)+i(vta2)+i(vtb2)+i(vta3)+i(vtb3)+i(vta4)+i(vtb4)
let lsb = (itot[31]-itot[0])/31
let steps = itot[1,31]-itot[0,30]
let step_error = abs(steps/lsb-1)
let step_error_lsb = vecmax(step_error)
let carry_error_lsb = steps[15]/lsb-1
let unit_ua = 1e6*lsb/2
let base_ua = 1e6*itot[0]/8
let tail_low_v = vecmin(v(tab))
print step_error_lsb carry_error_lsb unit_ua base_ua tail_low_v
.endc
.end
