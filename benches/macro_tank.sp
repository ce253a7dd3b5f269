* lna915 macro tank balance: each tank side's capacitance at a bank code, the other side held
.include header.spice
.include cells.spice

* supply, reference and port as in the top-level fixture
vsupply vdd 0 {vdd}
iref vdd iref_src 50u
rref iref_src iref 1k
rsp inp 0 50
rsn inn 0 50
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* bank code on the FCODE pins, every other pin low
.param fcode=0 drive_tp=1
vf3 fcode3 0 {vdd*floor(fcode/8)}
vf2 fcode2 0 {vdd*(floor(fcode/4)-2*floor(fcode/8))}
vf1 fcode1 0 {vdd*(floor(fcode/2)-2*floor(fcode/4))}
vf0 fcode0 0 {vdd*(fcode-2*floor(fcode/2))}
vlow low 0 0

* The tank sides sit at VDD through sources that stand for the coils; the input coils stay.
xind ap an gp gn sp sn coil_p coil_n vdd 0 inductors
vtp tp vdd dc 0 ac {drive_tp}
vtn tn vdd dc 0 ac {1-drive_tp}

xdut inp inn outp outn iref low low low fcode3 fcode2 fcode1 fcode0
+ low low low low low sdo done ap an gp gn sp sn tp tn vdd 0 lna915_macro
.nodeset v(xdut.vbn)=0.55
.end
