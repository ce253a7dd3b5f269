* lna915 detector fit: threshold of env_det under a slowly rising 915 MHz tone
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
iref vdd iref_src 50u
rref iref_src iref 1k
.nodeset v(iref)=0.6 v(vbn)=0.55
xbias iref vbn vbin 0 vdd 0 bias

* tank sides from VDD through the loaded tank's 480 ohm
* The differential peak-to-peak rises by 0.2 V a microsecond from 100 ns, after the enable settles.
btp sp 0 v=v(vdd)+0.05e6*max(time-100n,0)*sin(6.283185307*915e6*time)
btn sn 0 v=v(vdd)-0.05e6*max(time-100n,0)*sin(6.283185307*915e6*time)
rsp sp tp 480
rsn sn tn 480

* TEST high, through the logic's buffer impedance
.param ten=1
ven en_src 0 {ten*vdd}
ren en_src en 100

* tank probe, for the detector's load on the tank
itank tn tp dc 0 ac 0

xdet tp tn en det vbn vdd 0 env_det
cdet det 0 5f
.end
