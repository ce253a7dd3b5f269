* lna915 macro: every drawn block and the test logic, with the inductor nets as ports

.subckt lna915_macro inp inn outp outn iref clk test pd fcode3 fcode2 fcode1 fcode0
+ qcode4 qcode3 qcode2 qcode1 qcode0 sdo done ap an gp gn sp sn tp tn vdd vss

* signal path
xpad inp inn ap an gp gn sp sn vbin vss input_pad
xcore gp gn sp sn tp tn tab tbb ta0 tb0 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 vdd vss lna_core
xbank tp tn fcode0 fcode1 fcode2 fcode3 vdd vss cap_bank
xdac tab tbb ta0 tb0 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 s0 s1 s2 s3 s4 vbn pd pdb vdd vss q_dac
xbuf tp tn outp outn vbn pdb vdd vss out_buffer
xbias iref vbn vbin pd vdd vss bias

* oscillation test
xdet tp tn ten det vbn vdd vss env_det
xkick kick tp tn vdd vss kick
xctl clk test pd qcode4 qcode3 qcode2 qcode1 qcode0 det s4 s3 s2 s1 s0 kick sdo done ten vdd vss test_ctrl
.ends lna915_macro
