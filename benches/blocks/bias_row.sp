* bias row: input-pair current set through vbin from a 50 uA reference behind 1 kohm

* supply and reference
vsupply vdd 0 {vdd}
iref vdd iref_src 50u
rref iref_src iref 1k

* input port at rest behind the DC blocks
xcbp inp ap cap_cmim w=81.6u l=81.6u
xcbn inn an cap_cmim w=81.6u l=81.6u
rsp inp 0 50
rsn inn 0 50

* core with its inductors, the pads' 30 kohm gate bias and the Q DAC
* The source inductors return through vsp and vsn, which read each input device's current.
xind ap an gp gn lsp lsn tp tn vdd 0 inductors
vsp sp lsp 0
vsn sn lsn 0
rbp vbin gp 30k
rbn vbin gn 30k
xcore gp gn sp sn tp tn tab tbb ta0 tb0 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 vdd 0 lna_core
xdac tab tbb ta0 tb0 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 s0 s1 s2 s3 s4 vbn vdd 0 q_dac
rq0 s0 0 1k
rq1 s1 0 1k
rq2 s2 0 1k
rq3 s3 0 1k
rq4 s4 0 1k

xdut iref vbn vbin vdd 0 bias

.control
set num_threads=1
set noaskquit
op
let input_bias_ma = 1e3*(i(vsp)+i(vsn))/2
let vbn_v = v(vbn)
let vbin_v = v(vbin)
print input_bias_ma vbn_v vbin_v
.endc
.end
