* lna915 macro bench: trim, gain and noise figure with the inductors around the extracted macro
.include header.spice
.include cells.spice
.include fixture.spice
.include static_pins.spice

* The top level as the benches know it, built from the macro and the lumped inductors.
* The followers' isolated wells get their junctions here, as in the top level, since no
* extraction sees them.
.subckt lna915 inp inn outp outn iref clk test pd fcode3 fcode2 fcode1 fcode0
+ qcode4 qcode3 qcode2 qcode1 qcode0 sdo done vdd vss
xind ap an gp gn sp sn tp tn vdd vss inductors
xmacro inp inn outp outn iref clk test pd fcode3 fcode2 fcode1 fcode0
+ qcode4 qcode3 qcode2 qcode1 qcode0 sdo done ap an gp gn sp sn tp tn vdd vss lna915_macro
xisop outp vdd vss isolbox w=15u l=11.5u
xison outn vdd vss isolbox w=15u l=11.5u
* the fixture's starting guess names vbn at this level
rguess vbn vss 1t
.ends lna915
.nodeset v(xdut.xmacro.vbn)=0.55

* port EMF
vsp ep 0 dc 0 ac 0.5
vsn en 0 dc 0 ac -0.5

* tank probe
itank xdut.tn xdut.tp dc 0 ac 0
.end
