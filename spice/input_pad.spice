* lna915 input pads: DC blocks, gate padding capacitors and gate bias resistors, beside the drawn core

.subckt input_pad inp inn ap an gp gn sp sn vbin vss

* input DC blocks
* 10 pF per side is a small part of the input's series reactance, so Lg stays short. A MIM may
* not exceed 5625 um2, so each side is two units of 5 pF.
xcbp0 inp ap cap_cmim w=57.685u l=57.685u $ two units give the 10.0 pF of one 81.6u MIM
xcbp1 inp ap cap_cmim w=57.685u l=57.685u $ as xcbp0
xcbn0 inn an cap_cmim w=57.685u l=57.685u $ mirror of xcbp0
xcbn1 inn an cap_cmim w=57.685u l=57.685u $ mirror of xcbp1

* gate padding
* 1.0 pF across gate and source sets the effective wT near 1.6 w0 for a 50 ohm input
xcgp gp sp cap_cmim w=25.8u l=25.8u $ 1.0 pF
xcgn gn sn cap_cmim w=25.8u l=25.8u $ mirror of xcgp

* gate bias
* 15 kohm keeps the bias resistor's noise well below the source's, and recharges the gates'
* 12 pF within 2 us of power-down at ss_cold, where rhigh is 1.47 times its typical value
xrbp vbin gp vss rhigh w=0.5u l=5.5u $ 15 kohm
xrbn vbin gn vss rhigh w=0.5u l=5.5u $ mirror of xrbp
.ends input_pad
