* lna915 bench fixture: supply, reference, 100 ohm port, mixer load, FCODE and PD pins

* supply and reference
* vip reads the IP's own supply current, without the bench's reference source.
vsupply vdd 0 {vdd}
vip vdd vdd_ip 0
iref vdd iref_src 50u
rref iref_src iref 1k
* A starting guess for the reference: from zero, the first step at ss_hot leaves the bias
* resistor's node singular.
.nodeset v(iref)=0.6 v(xdut.vbn)=0.55

* 100 ohm differential port, EMF on ep and en from the deck
* The source resistors must make noise at 290 K, the noise figure's reference. ngspice 45 makes
* a resistor's noise at its instance temperature plus 27 K, whatever the circuit's temperature
* (a one-resistor deck: temp=16.85 gave 317 K at 27 and 105 C), so -10.15 C is given.
rsp ep inp 50 temp=-10.15
rsn en inn 50 temp=-10.15

* mixer load
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* FCODE pins
.param fcode=7
vf3 fp3 0 {vdd*floor(fcode/8)}
vf2 fp2 0 {vdd*(floor(fcode/4)-2*floor(fcode/8))}
vf1 fp1 0 {vdd*(floor(fcode/2)-2*floor(fcode/4))}
vf0 fp0 0 {vdd*(fcode-2*floor(fcode/2))}
rf3 fp3 fcode3 1k
rf2 fp2 fcode2 1k
rf1 fp1 fcode1 1k
rf0 fp0 fcode0 1k

* PD pin, static unless a deck sets pd_fall inside its transient
.param pd=0 pd_fall=1
vpd pdp 0 pwl(0 {vdd*pd} {pd_fall} {vdd*pd} {pd_fall+1n} 0)
rpd pdp pd 1k

* device under test
xdut inp inn outp outn iref clk test pd fcode3 fcode2 fcode1 fcode0
+ qcode4 qcode3 qcode2 qcode1 qcode0 sdo done vdd_ip 0 lna915
csdo sdo 0 50f
cdone done 0 50f
