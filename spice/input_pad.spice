* lna915 input pads: gate padding capacitors and gate bias resistors, beside the drawn core

.subckt input_pad gp gn sp sn vbin vss

* gate padding
* 1.0 pF across gate and source sets the effective wT near 1.6 w0 for a 50 ohm input
xcgp gp sp cap_cmim w=25.8u l=25.8u
xcgn gn sn cap_cmim w=25.8u l=25.8u

* gate bias
* 30 kohm keeps the bias resistor's noise well below the source's
xrbp vbin gp vss rhigh w=0.5u l=11u
xrbn vbin gn vss rhigh w=0.5u l=11u
.ends input_pad
