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
* a 50 uA sink mirrored up through PMOS into a 1/16 replica of the 80u input device
xmsk pg vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmpd pg pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
xmpo vbin pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmrep vbin vbin vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* power-down
* The IREF switch takes the whole 50 uA of a source that stays on, so the pin sits a few
* millivolts above VSS; vbn, vbin and the PMOS mirror gate are parked so no mirror conducts.
xpdn pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdp pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsref iref pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ about 300 ohm, 15 mV at 50 uA
xsbn vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbin vbin pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspg pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decoupling
* 2 pF on vbin shunts the replica's noise ahead of the 30 kohm gate resistors
xcdn vbin vss cap_cmim w=36.5u l=36.5u
xcdb vbn vss cap_cmim w=36.5u l=36.5u

.ends bias
