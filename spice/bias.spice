* lna915 bias from the bench reference current

.subckt bias iref vbn vbin pd vdd vss

* reference
* 1 kohm from the pin isolates the mirror gate from the bench's cable
xrin iref vbn vss rppd w=1u l=3.5u
* two 4u/1u units share the 50 uA, so vbn is the gate of a 25 uA unit
* Each mirror is drawn ABBA in one four-finger row, the diode on the outer fingers, so the
* diode keeps the outer drains and the copy shares its diffusion on both sides.
xmref vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u

* input pair bias
* a 50 uA sink mirrored up through PMOS into a replica of one 5u finger of the input device
xmsk sk vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmpd pg pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
xmpo vbin pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* 3u sets about 1.07 mA per input device at tt
xmrep vbin vbin vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* gm hold
* The input device's drain sits at VDD less the cascode's VGS, so with a plain replica its
* current rose with VDD and short-channel effects (0.75 mA at ss_hot, 1.01 mA at ff_cold).
* A PMOS with its gate on pd takes a current from vbin that grows with VDD, with PMOS
* strength and at cold, about 28 uA at tt, so the input current is held near 1.06 mA at
* ss_hot and 1.00 mA at ff_cold. The PMOS is off in power-down.
xmgh xr pd vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xmgd xr xr vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u
xmgs vbin xr vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u

* power-down
* One six-finger row holds the three pull-downs and the inverter's NMOS. The IREF switch
* sinks the bench's 50 uA at about 60 mV at ss_cold, so the pin stays inside the rails.
xmoffr iref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffn vbn pd vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
xmoffi vbin pd vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
xminn pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminp pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* parks the PMOS mirror's gate at VDD, so that the copy leaks nothing into vbin
xmpark pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The parked gate would put the whole supply across the 8u/1u sink, which leaked 4.3 nA at tt,
* so a switch stacks on it. 4u keeps its drop under 0.1 V at ss_cold.
xmstk pg pdb sk vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* decoupling
* 2 pF on vbin shunts the replica's noise ahead of the 15 kohm gate resistors
xcdn vbin vss cap_cmim w=36.5u l=36.5u
xcdb vbn vss cap_cmim w=36.5u l=36.5u

.ends bias
