* lna915 search bench: test_ctrl in d_cosim on the fitted model, from the production start code
.include header.spice
.include cells.spice
.include model_card.spice

* supply through 0.1 ohm of routing
* With an ideal source on the model's coils, trapezoidal integration rang at the logic's first
* output event at ff_cold and the step collapsed.
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.1

* port at rest, 100 ohm
rsp inp 0 50
rsn inn 0 50

* CLK, 10 MHz with 200 ps edges, rising at 50 ns + k 100 ns
vclk ck_src 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk ck_src clk 200
cclk clk 0 10f

* TEST rises between clock edges
.param test_rise=20n
vtest tp_src 0 pwl(0 0 {test_rise} 0 {test_rise+200p} {vdd})
rtest tp_src test 1k
ctest test 0 10f

* PD pin, low
vpd pdp 0 0
rpd pdp pd 1k
cpd pd 0 10f

* QCODE pins at the start code
.param start_code=8
vq4 qp4 0 {vdd*floor(start_code/16)}
vq3 qp3 0 {vdd*(floor(start_code/8)-2*floor(start_code/16))}
vq2 qp2 0 {vdd*(floor(start_code/4)-2*floor(start_code/8))}
vq1 qp1 0 {vdd*(floor(start_code/2)-2*floor(start_code/4))}
vq0 qp0 0 {vdd*(start_code-2*floor(start_code/2))}
rq4 qp4 qcode4 1k
rq3 qp3 qcode3 1k
rq2 qp2 qcode2 1k
rq1 qp1 qcode1 1k
rq0 qp0 qcode0 1k

* logic
* The pin order follows the bit order of test_ctrl_cosim, whose vectors take the first pin as the MSB.
abridge_in [clk test pd qcode4 qcode3 qcode2 qcode1 qcode0 det] [clk_d test_d pd_d q4_d q3_d q2_d q1_d q0_d det_d] logic_adc
acore [clk_d test_d pd_d q4_d q3_d q2_d q1_d q0_d det_d] [s4_d s3_d s2_d s1_d s0_d kick_d sdo_d done_d] logic_core
abridge_out [s4_d s3_d s2_d s1_d s0_d kick_d sdo_d done_d] [s4 s3 s2 s1 s0 kick sdo done] logic_dac
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model logic_core d_cosim simulation="./test_ctrl.so" delay=1p
.model logic_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
csdo sdo 0 50f
cdone done 0 50f

* model in TEST, with the mixer load
nlna inp inn outp outn tp tn det test pd s4 s3 s2 s1 s0 vdd 0 lna915_fit

* kick block, its currents copied into the tank
* The model's fit already holds the kick's idle load, 6.7 uS and 6 fF a side at tt, and those 6 fF
* cost another 4.6 uS through the coil's series resistance. So the kick works into nodes held at
* VDD, and F sources draw its currents from tp and tn, which keeps its charge but not a second
* copy of its load.
vkickp vdd ktp 0
vkickn vdd ktn 0
xkick kick ktp ktn vdd 0 kick
fkickp tp vdd vkickp 1
fkickn tn vdd vkickn 1
cloadp outp 0 0.5p
cloadn outn 0 0.5p
.end
