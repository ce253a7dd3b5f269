* lna915 two-tone bench: tones at 914 and 916 MHz of equal available power
.include header.spice
.include cells.spice
.include lna915.spice
.include fixture.spice
.include static_pins.spice

* port EMF
* Each tone has tone_emf volts peak differential, eased in over 20 ns.
.param tone_emf=2.83m
btonep tonep 0 v={tone_emf/2}*(sin(6.283185307*914e6*time)+sin(6.283185307*916e6*time))*min(time/20n,1)
btonen tonen 0 v={-tone_emf/2}*(sin(6.283185307*914e6*time)+sin(6.283185307*916e6*time))*min(time/20n,1)
vsp ep tonep dc 0 ac 0.5
vsn en tonen dc 0 ac -0.5

* tank probe
itank xdut.tn xdut.tp dc 0 ac 0
.end
