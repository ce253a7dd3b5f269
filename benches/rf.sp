* lna915 rf bench: gain, S11, noise and tank admittance in normal mode
.include header.spice
.include cells.spice
.include lna915.spice
.include fixture.spice
.include static_pins.spice

* port EMF
vsp ep 0 dc 0 ac 0.5
vsn en 0 dc 0 ac -0.5

* tank probe
* A differential current into the tank nodes gives the tank's admittance with the input quiet.
itank xdut.tn xdut.tp dc 0 ac 0
.end
