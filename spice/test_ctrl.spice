* test_ctrl: Q-search logic in d_cosim with kit-device pin buffers
.subckt test_ctrl clk test pd q4 q3 q2 q1 q0 det s4 s3 s2 s1 s0 kick sdo done ten vdd vss

* input buffers
xclk_in1n clk_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small gate, about 2 fF on the pin
xclk_in1p clk_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for mobility
xclk_in2n clk_b clk_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ restores pin edges for the bridge
xclk_in2p clk_b clk_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos for mobility
xc_clk_n clk_n vss cparasitic c=2.5f $ 5 um local wire
xc_clk_b clk_b vss cparasitic c=3f $ 10 um to the bridge

xtest_in1n test_n test vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as the clk buffer
xtest_in1p test_n test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clk buffer
xtest_in2n test_b test_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clk buffer
xtest_in2p test_b test_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the clk buffer
xc_test_n test_n vss cparasitic c=2.5f $ 5 um local wire
xc_test_b test_b vss cparasitic c=4f $ 20 um, bridge and ten buffer

xpd_in1n pd_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as the clk buffer
xpd_in1p pd_n pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clk buffer
xpd_in2n pd_b pd_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clk buffer
xpd_in2p pd_b pd_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the clk buffer
xc_pd_n pd_n vss cparasitic c=4f $ 20 um, ten gate and second stage
xc_pd_b pd_b vss cparasitic c=3f $ 10 um to the bridge

xq4_in1n q4_n q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as the clk buffer
xq4_in1p q4_n q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clk buffer
xq4_in2n q4_b q4_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clk buffer
xq4_in2p q4_b q4_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the clk buffer
xc_q4_n q4_n vss cparasitic c=2.5f $ 5 um local wire
xc_q4_b q4_b vss cparasitic c=3f $ 10 um to the bridge

xq3_in1n q3_n q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as the clk buffer
xq3_in1p q3_n q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clk buffer
xq3_in2n q3_b q3_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clk buffer
xq3_in2p q3_b q3_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the clk buffer
xc_q3_n q3_n vss cparasitic c=2.5f $ 5 um local wire
xc_q3_b q3_b vss cparasitic c=3f $ 10 um to the bridge

xq2_in1n q2_n q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as the clk buffer
xq2_in1p q2_n q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clk buffer
xq2_in2n q2_b q2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clk buffer
xq2_in2p q2_b q2_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the clk buffer
xc_q2_n q2_n vss cparasitic c=2.5f $ 5 um local wire
xc_q2_b q2_b vss cparasitic c=3f $ 10 um to the bridge

xq1_in1n q1_n q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as the clk buffer
xq1_in1p q1_n q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clk buffer
xq1_in2n q1_b q1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clk buffer
xq1_in2p q1_b q1_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the clk buffer
xc_q1_n q1_n vss cparasitic c=2.5f $ 5 um local wire
xc_q1_b q1_b vss cparasitic c=3f $ 10 um to the bridge

xq0_in1n q0_n q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as the clk buffer
xq0_in1p q0_n q0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clk buffer
xq0_in2n q0_b q0_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clk buffer
xq0_in2p q0_b q0_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the clk buffer
xc_q0_n q0_n vss cparasitic c=2.5f $ 5 um local wire
xc_q0_b q0_b vss cparasitic c=3f $ 10 um to the bridge

* ten buffer
* ten is TEST and not PD, so the detector is off in power-down whatever TEST does.
xten1n ten_n test_b ten_x vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stack of two, twice the inverter width
xten1m ten_x pd_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xten1n
xten1p ten_n test_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the inverter nmos for mobility
xten1q ten_n pd_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xten1p
xc_ten_x ten_x vss cparasitic c=1f $ stack node
xten2n ten ten_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ 100 fF of analog switches in about 0.15 ns
xten2p ten ten_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ twice the nmos for mobility
xc_ten_n ten_n vss cparasitic c=2.5f $ 5 um local wire

* logic
* The pin order of acore must follow the bit order of test_ctrl_cosim, whose
* vectors take the first pin as the MSB.
abridge_in [clk_b test_b pd_b q4_b q3_b q2_b q1_b q0_b det] [clk_d test_d pd_d q4_d q3_d q2_d q1_d q0_d det_d] test_ctrl_adc
acore [clk_d test_d pd_d q4_d q3_d q2_d q1_d q0_d det_d] [s4_d s3_d s2_d s1_d s0_d kick_d sdo_d done_d] test_ctrl_logic
abridge_out [s4_d s3_d s2_d s1_d s0_d kick_d sdo_d done_d] [s4_a s3_a s2_a s1_a s0_a kick_a sdo_a done_a] test_ctrl_dac
.model test_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
* Keep the d_cosim delay at its 1 ps minimum. When two input edges closer
* than the delay both change outputs in one timestep, d_cosim drops the first
* change, and the QCODE bits reach the bridge a few ps apart. The one warning
* of an impossible delay at the first timestep is the time-zero evaluation
* and does no harm.
.model test_ctrl_logic d_cosim simulation="./test_ctrl.so" delay=1p
.model test_ctrl_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* output drivers
* Each QSEL bit leaves through an AOI22 that takes the logic's code in TEST and the
* QCODE pin otherwise. The pin path holds the Q code in normal mode without the logic,
* and it is the one an operating point sees, since d_cosim's outputs keep their initial
* values there.
xs4_aoin1 s4_n ten s4_x1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacks of two, twice the inverter width
xs4_aoin2 s4_x1 s4_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic code in TEST
xs4_aoin3 s4_n ten_n s4_x2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pin code otherwise
xs4_aoin4 s4_x2 q4_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pin code otherwise
xs4_aoip1 s4_y ten vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacks of two, twice the inverter width
xs4_aoip2 s4_y s4_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as xs4_aoip1
xs4_aoip3 s4_n ten_n s4_y vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as xs4_aoip1
xs4_aoip4 s4_n q4_b s4_y vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as xs4_aoip1
xc_s4_x s4_y vss cparasitic c=1f $ stack node
xs4_out2n s4 s4_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 200 fF of switch gates in about 0.2 ns
xs4_out2p s4 s4_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ twice the nmos for mobility
xc_s4_a s4_a vss cparasitic c=2.5f $ 5 um from the bridge
xc_s4_n s4_n vss cparasitic c=2.5f $ 5 um local wire

xs3_aoin1 s3_n ten s3_x1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs3_aoin2 s3_x1 s3_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs3_aoin3 s3_n ten_n s3_x2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs3_aoin4 s3_x2 q3_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs3_aoip1 s3_y ten vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xs3_aoip2 s3_y s3_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xs3_aoip3 s3_n ten_n s3_y vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xs3_aoip4 s3_n q3_b s3_y vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xc_s3_x s3_y vss cparasitic c=1f $ stack node
xs3_out2n s3 s3_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ same as the s4 driver
xs3_out2p s3 s3_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ same as the s4 driver
xc_s3_a s3_a vss cparasitic c=2.5f $ 5 um from the bridge
xc_s3_n s3_n vss cparasitic c=2.5f $ 5 um local wire

xs2_aoin1 s2_n ten s2_x1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs2_aoin2 s2_x1 s2_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs2_aoin3 s2_n ten_n s2_x2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs2_aoin4 s2_x2 q2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs2_aoip1 s2_y ten vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xs2_aoip2 s2_y s2_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xs2_aoip3 s2_n ten_n s2_y vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xs2_aoip4 s2_n q2_b s2_y vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xc_s2_x s2_y vss cparasitic c=1f $ stack node
xs2_out2n s2 s2_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ same as the s4 driver
xs2_out2p s2 s2_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ same as the s4 driver
xc_s2_a s2_a vss cparasitic c=2.5f $ 5 um from the bridge
xc_s2_n s2_n vss cparasitic c=2.5f $ 5 um local wire

xs1_aoin1 s1_n ten s1_x1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs1_aoin2 s1_x1 s1_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs1_aoin3 s1_n ten_n s1_x2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs1_aoin4 s1_x2 q1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs1_aoip1 s1_y ten vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xs1_aoip2 s1_y s1_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xs1_aoip3 s1_n ten_n s1_y vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xs1_aoip4 s1_n q1_b s1_y vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xc_s1_x s1_y vss cparasitic c=1f $ stack node
xs1_out2n s1 s1_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ same as the s4 driver
xs1_out2p s1 s1_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ same as the s4 driver
xc_s1_a s1_a vss cparasitic c=2.5f $ 5 um from the bridge
xc_s1_n s1_n vss cparasitic c=2.5f $ 5 um local wire

xs0_aoin1 s0_n ten s0_x1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs0_aoin2 s0_x1 s0_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs0_aoin3 s0_n ten_n s0_x2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs0_aoin4 s0_x2 q0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the s4 driver
xs0_aoip1 s0_y ten vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xs0_aoip2 s0_y s0_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xs0_aoip3 s0_n ten_n s0_y vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xs0_aoip4 s0_n q0_b s0_y vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the s4 driver
xc_s0_x s0_y vss cparasitic c=1f $ stack node
xs0_out2n s0 s0_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ same as the s4 driver
xs0_out2p s0 s0_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ same as the s4 driver
xc_s0_a s0_a vss cparasitic c=2.5f $ 5 um from the bridge
xc_s0_n s0_n vss cparasitic c=2.5f $ 5 um local wire

xkick_out1n kick_n kick_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small output stage needs little drive
xkick_out1p kick_n kick_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for mobility
xkick_out2n kick kick_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 20 fF of kick switch
xkick_out2p kick kick_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos for mobility
xc_kick_a kick_a vss cparasitic c=2.5f $ 5 um from the bridge
xc_kick_n kick_n vss cparasitic c=2.5f $ 5 um local wire

xsdo_out1n sdo_n sdo_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fanout of about 4 into the output stage
xsdo_out1p sdo_n sdo_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for mobility
xsdo_out2n sdo sdo_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 fF of pad wire
xsdo_out2p sdo sdo_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ twice the nmos for mobility
xc_sdo_a sdo_a vss cparasitic c=2.5f $ 5 um from the bridge
xc_sdo_n sdo_n vss cparasitic c=2.5f $ 5 um local wire

xdone_out1n done_n done_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as the sdo driver
xdone_out1p done_n done_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the sdo driver
xdone_out2n done done_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the sdo driver
xdone_out2p done done_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ same as the sdo driver
xc_done_a done_a vss cparasitic c=2.5f $ 5 um from the bridge
xc_done_n done_n vss cparasitic c=2.5f $ 5 um local wire

.ends
