* lna915 Q cell DC bench: differential current against tank voltage
.include header.spice
.include cells.spice

.param qcode=8
vsupply vdd 0 {vdd}
iref vdd iref_src 50u
rref iref_src iref 1k
* The ideal source into IREF sees no DC path at the first Newton step, and at -40 C the
* kit's rppd then leaves the matrix singular. A starting guess only.
.nodeset v(iref)=0.6 v(vbn)=0.55

* tank nodes driven differentially around VDD
vdiff vd 0 0
btp tpsrc 0 v=v(vdd)+v(vd)/2
btn tnsrc 0 v=v(vdd)-v(vd)/2
vmp tpsrc tp 0
vmn tnsrc tn 0

* QSEL at CMOS levels
vs4 s4 0 {vdd*floor(qcode/16)}
vs3 s3 0 {vdd*(floor(qcode/8)-2*floor(qcode/16))}
vs2 s2 0 {vdd*(floor(qcode/4)-2*floor(qcode/8))}
vs1 s1 0 {vdd*(floor(qcode/2)-2*floor(qcode/4))}
vs0 s0 0 {vdd*(qcode-2*floor(qcode/2))}

* tail current sense, core side to DAC side
vtab cab tab 0
vtbb cbb tbb 0
vta0 ca0 ta0 0
vtb0 cb0 tb0 0
vta1 ca1 ta1 0
vtb1 cb1 tb1 0
vta2 ca2 ta2 0
vtb2 cb2 tb2 0
vta3 ca3 ta3 0
vtb3 cb3 tb3 0
vta4 ca4 ta4 0
vtb4 cb4 tb4 0

* input stage at its bias; the tank inductors are left open, since the tank nodes are driven
xind ap an gp gn sp sn tpl tnl vdd 0 inductors
xpad 0 0 ap an gp gn sp sn vbin 0 input_pad
xcore gp gn sp sn tp tn cab cbb ca0 cb0 ca1 cb1 ca2 cb2 ca3 cb3 ca4 cb4 vdd 0 lna_core
xdac tab tbb ta0 tb0 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 s0 s1 s2 s3 s4 vbn 0 pdb vdd 0 q_dac
xbias iref vbn vbin 0 vdd 0 bias
.end
