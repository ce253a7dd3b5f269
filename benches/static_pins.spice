* lna915 bench: static QCODE, TEST low and CLK idle, for normal mode

.param qcode=0
vq4 qp4 0 {vdd*floor(qcode/16)}
vq3 qp3 0 {vdd*(floor(qcode/8)-2*floor(qcode/16))}
vq2 qp2 0 {vdd*(floor(qcode/4)-2*floor(qcode/8))}
vq1 qp1 0 {vdd*(floor(qcode/2)-2*floor(qcode/4))}
vq0 qp0 0 {vdd*(qcode-2*floor(qcode/2))}
rq4 qp4 qcode4 1k
rq3 qp3 qcode3 1k
rq2 qp2 qcode2 1k
rq1 qp1 qcode1 1k
rq0 qp0 qcode0 1k
vtest tp_src 0 0
rtest tp_src test 1k
vclk ck_src 0 0
rclk ck_src clk 200
