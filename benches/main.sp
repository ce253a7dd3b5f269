* lna915 main bench: the whole circuit amplifying a 915 MHz tone that stops
.include header.spice
.include cells.spice
.include lna915.spice
.include fixture.spice
.include static_pins.spice

* port EMF
* A 915 MHz tone of tone_emf volts peak differential, eased in over 10 ns and cut at tone_stop.
.param tone_emf=8.94m tone_stop=400n
btonep tonep 0 v={tone_emf/2}*sin(6.283185307*915e6*time)*min(time/10n,1)*u({tone_stop}-time)
btonen tonen 0 v={-tone_emf/2}*sin(6.283185307*915e6*time)*min(time/10n,1)*u({tone_stop}-time)
vsp ep tonep dc 0 ac 0.5
vsn en tonen dc 0 ac -0.5

* tank probe
itank xdut.tn xdut.tp dc 0 ac 0
.end
