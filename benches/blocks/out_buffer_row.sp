* out_buffer gain into 0.5 pF at 915 MHz from the tank's source impedance

* supply and reference, as in the whole circuit
vsupply vdd 0 {vdd}
iref vdd iref_src 50u
rref iref_src iref 1k
xbias iref vbn vbin 0 vdd 0 bias

* Tank sides at vdd through the loaded tank's 480 ohm, driven in antiphase
vsp sp vdd dc 0 ac 1
vsn sn vdd dc 0 ac 1 180
rsp sp tp 480
rsn sn tn 480

xdut tp tn outp outn vbn vdd vdd 0 out_buffer

* Each follower's well junction, which the extraction leaves out, and the 0.5 pF loads
xisop outp vdd 0 isolbox w=15u l=11.5u
xison outn vdd 0 isolbox w=15u l=11.5u
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
set noaskquit
op
let out_dc_v = v(outp)
print out_dc_v
ac lin 1 915meg 915meg
let gain_diff = mag((v(outp)-v(outn))/(v(tp)-v(tn)))
let gain_source = mag((v(outp)-v(outn))/(v(sp)-v(sn)))
print gain_diff gain_source
.endc
.end
