* kick: inverter and small MIM capacitor that step one tank node on each KICK edge
.subckt kick kick tp vdd vss

* Inverter
xmp drive kick vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ on in normal mode, low resistance keeps the tank loss near 15 uS
xmn drive kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the PMOS width for equal edges

* Coupling capacitor
* The top plate goes to tp, so the bottom plate and its larger parasitic stay on the driven side.
xcc tp drive cap_cmim w=4.5u l=4.5u $ about 31 fF for a 6 mVpp ring on 10 pF

* Wire loads
xcwdrive drive vss cparasitic c=3f $ 10 um inverter to capacitor
xcwtp tp vss cparasitic c=4f $ 20 um capacitor to the tank
.ends kick
