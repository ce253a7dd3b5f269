* lna915 power-down bench: supply current with PD high, and the wake-up when PD falls
.include header.spice
.include cells.spice
.include lna915.spice
.include fixture.spice
.include static_pins.spice

* port at rest, with the AC drive the trim uses
vsp ep 0 dc 0 ac 0.5
vsn en 0 dc 0 ac -0.5

* tank probe
itank xdut.tn xdut.tp dc 0 ac 0
.end
