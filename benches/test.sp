* lna915 test bench: oscillation test mode with the test logic in d_cosim
.include header.spice
.include cells.spice
.include lna915.spice
.include fixture.spice

* port at rest
vsp ep 0 dc 0 ac 0.5
vsn en 0 dc 0 ac -0.5

* tank probe
itank xdut.tn xdut.tp dc 0 ac 0

* peak shift for the kick's edge runs, zero elsewhere
.param cshift=0
cshp xdut.tp 0 {cshift}
cshn xdut.tn 0 {cshift}

* CLK, 10 MHz with 200 ps edges, rising at 50 ns + k 100 ns
vclk ck_src 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk ck_src clk 200

* TEST rises between clock edges
.param test_rise=20n
vtest tp_src 0 pwl(0 0 {test_rise} 0 {test_rise+200p} {vdd})
rtest tp_src test 1k

* QCODE pins
* qcode_hold is applied until qcode_switch, then qcode_load, which the logic takes as its start code.
.param qcode_hold=0 qcode_load=0 qcode_switch=220n
.param h4={floor(qcode_hold/16)} h3={floor(qcode_hold/8)-2*floor(qcode_hold/16)}
.param h2={floor(qcode_hold/4)-2*floor(qcode_hold/8)} h1={floor(qcode_hold/2)-2*floor(qcode_hold/4)}
.param h0={qcode_hold-2*floor(qcode_hold/2)}
.param l4={floor(qcode_load/16)} l3={floor(qcode_load/8)-2*floor(qcode_load/16)}
.param l2={floor(qcode_load/4)-2*floor(qcode_load/8)} l1={floor(qcode_load/2)-2*floor(qcode_load/4)}
.param l0={qcode_load-2*floor(qcode_load/2)}
vq4 qp4 0 pwl(0 {vdd*h4} {qcode_switch} {vdd*h4} {qcode_switch+200p} {vdd*l4})
vq3 qp3 0 pwl(0 {vdd*h3} {qcode_switch} {vdd*h3} {qcode_switch+200p} {vdd*l3})
vq2 qp2 0 pwl(0 {vdd*h2} {qcode_switch} {vdd*h2} {qcode_switch+200p} {vdd*l2})
vq1 qp1 0 pwl(0 {vdd*h1} {qcode_switch} {vdd*h1} {qcode_switch+200p} {vdd*l1})
vq0 qp0 0 pwl(0 {vdd*h0} {qcode_switch} {vdd*h0} {qcode_switch+200p} {vdd*l0})
rq4 qp4 qcode4 1k
rq3 qp3 qcode3 1k
rq2 qp2 qcode2 1k
rq1 qp1 qcode1 1k
rq0 qp0 qcode0 1k
.end
