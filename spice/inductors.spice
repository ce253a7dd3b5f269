* lna915 lumped inductors, off core
* Each series R sets the quality factor at 915 MHz, R = 2 pi f L / Q.
* q_tank scales the tank coils' R from their Q 8, for the production screen's sweep of lossy tanks.

.subckt inductors ap an gp gn sp sn tp tn vdd vss q_tank=8

* gate, 27 nH at Q 10
lgp ap xgp 27n
rgp xgp gp 15.5
lgn an xgn 27n
rgn xgn gn 15.5

* source, 3.6 nH at Q 10
lsp sp xsp 3.6n
rsp xsp vss 2.07
lsn sn xsn 3.6n
rsn xsn vss 2.07

* tank, 3.0 nH at Q 8
ltp vdd xtp 3.0n
rtp xtp tp {2.16*8/q_tank}
ltn vdd xtn 3.0n
rtn xtn tn {2.16*8/q_tank}
.ends inductors
