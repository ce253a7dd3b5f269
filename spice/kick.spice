* kick: inverter and small MIM capacitor that step one tank node on the rising KICK edge
.subckt kick kick tp tn vdd vss

* Inverter
* The pull-up returns the driven plate through 136 kohm, so the falling KICK edge moves tp over
* about 6 ns and rings the tank more than 20 dB below the rising edge.
xmn drive kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets the kicking edge, as before
xmp pull kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only a switch, the resistors set the edge
xr1 pull r1 vss rhigh w=0.5u l=12.5u $ four segments of 34 kohm for a 6 ns return edge
xr2 r1 r2 vss rhigh w=0.5u l=12.5u
xr3 r2 r3 vss rhigh w=0.5u l=12.5u
xr4 r3 drive vss rhigh w=0.5u l=12.5u

* Coupling capacitor
* The top plate goes to tp, so the bottom plate and its larger parasitic stay on the driven side.
xcc tp drive cap_cmim w=4.5u l=4.5u $ about 31 fF for a 6 mVpp ring on 10 pF

* Dummy on tn
* A copy of the inverter with its input held low, as KICK is in normal mode, so that tn sees the
* same capacitor into the same driver output as tp.
xmnd dummy vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmn
xmpd pulld vss vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xmp
xrd1 pulld rd1 vss rhigh w=0.5u l=12.5u $ matches xr1
xrd2 rd1 rd2 vss rhigh w=0.5u l=12.5u
xrd3 rd2 rd3 vss rhigh w=0.5u l=12.5u
xrd4 rd3 dummy vss rhigh w=0.5u l=12.5u
xcd tn dummy cap_cmim w=4.5u l=4.5u $ matches xcc
.ends kick
